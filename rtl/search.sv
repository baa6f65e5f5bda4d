// Successive approximation search
module search #(
    parameter int WINDOW_LOW = 12,
    parameter int FINE2_LOW  = 12,
    parameter int FINE2_ROOM = 6,
    parameter int LOADS      = 48,
    parameter int FINE1_TOP  = 8
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              decide,
    input  logic              early,
    input  logic [5:0]        preset,
    input  logic signed [6:0] correction,
    input  logic signed [5:0] trial_shift,
    input  logic [5:0]        fine1_step,
    output logic [5:0]        coarse,
    output logic [3:0]        fine1_count,
    output logic [5:0]        fine2_count,
    output logic [3:0]        found_fine1,
    output logic [5:0]        found_fine2,
    output logic              saturated
);

    logic signed [7:0] base;
    logic [4:0] trial;
    logic [3:0] index;
    logic [3:0] fine1;
    logic [5:0] fine2;
    logic signed [8:0] code;
    logic [1:0] past_end;
    logic       at_bottom, fine_at_zero, beyond;
    logic [5:0] fine2_resolved;
    logic [5:0] fine2_found;
    logic signed [7:0] point;
    logic [5:0] trial_point;
    logic signed [8:0] corrected, borrowed, carried, adjusted;
    logic [3:0] fine1_final;
    logic [5:0] fine2_final;

    // Run the coarse and fine-1 trials at FINE2_LOW less half the bias over M
    // The search ends bias / M codes long and the correction then takes the whole of it off, so the
    // trials' half shift the other way keeps both the search's fine-2 and the corrected one in range.
    // A correction downward also moves the trials up by half of FINE2_ROOM. The gear enters at its
    // ceiling with the kick's mean, about 4 codes, taken off the word and then slews past its target,
    // so a corrected fine-2 within about 4 codes of 0 runs the word into fine-2's end.
    assign point       = 8'(FINE2_LOW) - 8'(trial_shift) + (correction < 0 ? 8'(FINE2_ROOM / 2) : 8'd0);
    assign trial_point = point < 0 ? 6'd0 : point > 8'(LOADS) ? 6'(LOADS) : point[5:0];

    // Count decisions that point past an end of the line while the code is already there
    // One clamped step alone is no proof, since the first steps of a low preset clamp at code 0.
    // At the window's bottom the fine-2 trials of 8 down to 1 load with fine-1 at zero are the last
    // that the sequencer reads, so a ring too slow there is also past the end.
    assign at_bottom    = trial == 5'd0 || code <= 0;
    assign fine_at_zero = index >= 4'd10 && fine1 == 4'd0 && fine2 == 6'd1 << (4'd13 - index);
    assign beyond       = (index < 4'd5 && ((code <= 0 && !early) || (code >= 9'sd63 && early)))
                          || (at_bottom && fine_at_zero && !early);
    assign saturated    = past_end == 2'd2;

    // Take the last fine-2 code resolved, inside the loads
    assign fine2_resolved = early ? fine2 : fine2 & ~(6'd1 << (4'd13 - index));
    assign fine2_found    = fine2_resolved > 6'(LOADS) ? 6'(LOADS) : fine2_resolved;

    // Add the bias over M to the whole fine word, borrowing from or carrying into fine-1
    // A fine-1 code is worth the fine-1 step register in fine-2 codes. The borrow or carry is the
    // fallback, for a bias whose half shift could not keep fine-2 in range.
    assign corrected = $signed({3'd0, fine2_found}) + 9'(correction);
    assign borrowed  = corrected + $signed({3'd0, fine1_step});
    assign carried   = corrected - $signed({3'd0, fine1_step});

    always_comb begin
        fine1_final = fine1;
        adjusted    = corrected;
        if (corrected < 0 && fine1 > 4'd0) begin
            fine1_final = fine1 - 4'd1;
            adjusted    = borrowed;
        end else if (corrected > 9'(LOADS) && fine1 < 4'(FINE1_TOP)) begin
            fine1_final = fine1 + 4'd1;
            adjusted    = carried;
        end
    end

    assign fine2_final = adjusted < 0 ? 6'd0 : adjusted > 9'(LOADS) ? 6'(LOADS) : adjusted[5:0];

    // Code register, clocked on the falling reference edge so codes settle while the ring is stopped
    // Decisions 1 to 5 resolve the coarse code with fine-1 at zero and fine-2 at the trial point,
    // 6 to 8 fine-1 with fine-2 at the trial point, and 9 to 14 fine-2 to one code. FINE2_LOW is
    // about half the fine-2 range less half a fine-1 step, so the fine-1 code chosen leaves fine-2
    // near its middle. The last decision also corrects the codes by the bias, before the aligned start.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            base        <= '0;
            trial       <= '0;
            index       <= '0;
            fine1       <= '0;
            fine2       <= 6'(FINE2_LOW);
            past_end    <= '0;
            found_fine1 <= '0;
            found_fine2 <= 6'(FINE2_LOW);
        end else if (load) begin
            base        <= $signed({2'b00, preset}) - 8'(WINDOW_LOW);
            trial       <= 5'b10000;
            index       <= '0;
            fine1       <= '0;
            fine2       <= trial_point;
            past_end    <= '0;
        end else if (decide && index < 4'd14) begin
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

            // Resolve fine-2 down to one code
            else if (index < 4'd13)
                fine2 <= fine2_resolved | (6'd1 << (4'd12 - index));

            // Keep the resolved code as the search's own result, and correct the codes by the bias
            else begin
                found_fine1 <= fine1;
                found_fine2 <= fine2_found;
                fine1       <= fine1_final;
                fine2       <= fine2_final;
            end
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
