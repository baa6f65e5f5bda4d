// Fine word to thermometer codes
module code_map #(
    parameter int FINE1_IN_FINE2 = 20,
    parameter int FINE2_LOADS    = 48
) (
    input  logic [7:0]             word,
    output logic [7:0]             fine1,
    output logic [FINE2_LOADS-1:0] fine2,
    output logic [5:0]             fine2_count
);

    // Keep fine-2 centred between fine-1 steps
    localparam int LOW = (FINE2_LOADS - FINE1_IN_FINE2) / 2;

    logic [3:0] steps;
    logic [9:0] remainder;

    // Raise one fine-1 cell for each threshold passed
    always_comb begin
        steps = 4'd0;
        for (int k = 0; k < 8; k++) begin
            fine1[k] = {2'b00, word} >= 10'(LOW + FINE1_IN_FINE2 * (k + 1));
            steps = steps + {3'd0, fine1[k]};
        end
    end

    // Put the rest on fine-2, which saturates at its last load
    assign remainder = {2'b00, word} - 10'(FINE1_IN_FINE2) * {6'd0, steps};

    always_comb begin
        for (int j = 0; j < FINE2_LOADS; j++)
            fine2[j] = remainder > 10'(j);
    end

    assign fine2_count = remainder > 10'(FINE2_LOADS) ? 6'(FINE2_LOADS) : remainder[5:0];

endmodule
