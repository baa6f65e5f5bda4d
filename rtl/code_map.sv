// Codes to DCO selects
module code_map #(
    parameter int LOADS = 48
) (
    input  logic [5:0]       coarse,
    input  logic [3:0]       fine1_count,
    input  logic [5:0]       fine2_count,
    output logic [7:0]       coarse_group,
    output logic [7:0]       coarse_entry,
    output logic [7:0]       fine1,
    output logic [LOADS-1:0] fine2
);

    // Decode the coarse code into one group and one entry of the line
    assign coarse_group = 8'b1 << coarse[5:3];
    assign coarse_entry = 8'b1 << coarse[2:0];

    // Fill the fine thermometers from bit 0
    always_comb begin
        for (int k = 0; k < 8; k++)
            fine1[k] = fine1_count > 4'(k);
        for (int j = 0; j < LOADS; j++)
            fine2[j] = fine2_count > 6'(j);
    end

endmodule
