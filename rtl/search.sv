// Successive approximation search
module search #(
    parameter int WINDOW_LOW = 12,
    parameter int FINE2_LOW  = 12,
    parameter int LOADS      = 48
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       decide,
    input  logic       early,
    input  logic [5:0] preset,
    output logic [5:0] coarse,
    output logic [3:0] fine1_count,
    output logic [5:0] fine2_count,
    output logic       saturated
);

    logic signed [7:0] base;
    logic [4:0] trial;
    logic [3:0] index;
    logic [3:0] fine1;
    logic [5:0] fine2;
    logic signed [8:0] code;
    logic [1:0] past_end;
    logic       beyond;
    logic [5:0] fine2_resolved;
    logic [6:0] fine2_end;

    // Count decisions that point past an end of the line while the code is already there
    // One clamped step alone is no proof, since the first steps of a low preset clamp at code 0.
    assign beyond = index < 4'd5 && ((code <= 0 && !early) || (code >= 9'sd63 && early));
    assign saturated = past_end == 2'd2;

    // Take the middle of the last pair of fine-2 codes, inside the loads
    assign fine2_resolved = early ? fine2 : fine2 & ~(6'd1 << (4'd13 - index));
    assign fine2_end      = {1'b0, fine2_resolved} + 7'd1;

    // Code register, clocked on the falling reference edge so codes settle while the ring is stopped
    // Decisions 1 to 5 resolve the coarse code with the fine stages near their fast end, 6 to 8
    // fine-1 with fine-2 at FINE2_LOW, and 9 to 13 fine-2 to two codes. FINE2_LOW is about half the
    // fine-2 range less half a fine-1 step, so the fine-1 code chosen leaves fine-2 near its middle.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            base     <= '0;
            trial    <= '0;
            index    <= '0;
            fine1    <= '0;
            fine2    <= 6'(FINE2_LOW);
            past_end <= '0;
        end else if (load) begin
            base     <= $signed({2'b00, preset}) - 8'(WINDOW_LOW);
            trial    <= 5'b10000;
            index    <= '0;
            fine1    <= '0;
            fine2    <= 6'(FINE2_LOW);
            past_end <= '0;
        end else if (decide && index < 4'd13) begin
            index <= index + 4'd1;
            if (beyond && past_end != 2'd2)
                past_end <= past_end + 2'd1;

            // Resolve the coarse bits, clearing a bit where the DCO was slow
            if (index < 4'd5) begin
                if (!early)
                    trial[4 - index] <= 1'b0;
                if (index < 4'd4)
                    trial[3 - index] <= 1'b1;
                else
                    fine1 <= 4'd4;
            end

            // Resolve fine-1 over 0 to 7
            else if (index < 4'd8) begin
                if (!early)
                    fine1[7 - index] <= 1'b0;
                if (index < 4'd7)
                    fine1[6 - index] <= 1'b1;
                else
                    fine2 <= 6'd32;
            end

            // Resolve fine-2 down to two codes, then take the middle of the last pair
            else if (index < 4'd12)
                fine2 <= fine2_resolved | (6'd1 << (4'd12 - index));
            else
                fine2 <= fine2_end > 7'(LOADS) ? 6'(LOADS) : fine2_end[5:0];
        end
    end

    // Clamp the coarse code to the line
    assign code = 9'(base) + $signed({4'd0, trial});

    assign coarse = code < 0       ? 6'd0 :
                    code > 9'sd63  ? 6'd63 :
                                     code[5:0];

    assign fine1_count = fine1;
    assign fine2_count = fine2 > 6'(LOADS) ? 6'(LOADS) : fine2;

endmodule
