// TDC decode and preset
module tdc_decode #(
    parameter int MIN_LAPS     = 8,
    parameter int WINDOW_LOW   = 12,
    parameter int WINDOW_CODES = 32
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       capture,
    input  logic       use_stored,
    input  logic [5:0] laps,
    input  logic [7:0] taps,
    input  logic [3:0] ratio,
    input  logic [5:0] k_offset,
    input  logic [5:0] g_quarter,
    output logic [5:0] preset,
    output logic       preset_bad
);

    logic [3:0]  ones;
    logic [4:0]  position;
    logic [12:0] count_quarters;
    logic [10:0] count, measured, stored;
    logic [5:0]  stored_laps, used_laps;
    logic [10:0] estimate;
    logic signed [12:0] difference;

    // Count ones among the taps
    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 8; i++)
            ones = ones + {3'd0, taps[i]};
    end

    // Find the edge position within the lap
    assign position = !taps[0]      ? {1'b0, 4'd8 - ones} :
                      ones == 4'd8  ? 5'd0 :
                                      5'd8 + {1'b0, ones};

    // Sum laps and position in quarter cells, then drop the quarters
    assign count_quarters = {7'd0, laps} * (13'd64 + {7'd0, g_quarter}) + {6'd0, position, 2'b00};
    assign measured = count_quarters[12:2];

    // Keep N from the last TDC step, so a relock needs no new one
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            stored      <= '0;
            stored_laps <= '0;
        end else if (capture) begin
            stored      <= measured;
            stored_laps <= laps;
        end

    assign count     = use_stored ? stored : measured;
    assign used_laps = use_stored ? stored_laps : laps;

    // Shift and average: N / 2M exactly for M = 4 and 8, else the mean of two shifts
    always_comb begin
        case (ratio)
            4'd4:    estimate = count >> 3;
            4'd8:    estimate = count >> 4;
            4'd5, 4'd6, 4'd7:
                     estimate = ((count >> 3) + (count >> 4)) >> 1;
            default: estimate = ((count >> 2) + (count >> 3)) >> 1;
        endcase
    end

    // Subtract the fixed delay and clamp to the line
    assign difference = $signed({2'b00, estimate}) - $signed({7'd0, k_offset});

    // Refuse a preset whose search window misses the line, or a count from too few laps for a running ring
    // The estimate can fall several codes short of the ratio's code, so a preset a little below 0
    // still has its ratio on the line. It is clamped to the line's end, which only adds codes of
    // the line to its window, and the search's saturation rule then judges the ratio.
    assign preset_bad = difference < -13'(WINDOW_CODES - 1 - WINDOW_LOW) || difference > 13'(63 + WINDOW_LOW)
                        || used_laps < 6'(MIN_LAPS);

    assign preset = difference < 0       ? 6'd0 :
                    difference > 13'sd63 ? 6'd63 :
                                           difference[5:0];

endmodule
