// Learned search bias
module learned_bias (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic signed [7:0] lock_point,
    input  logic [3:0]        ratio,
    input  logic [5:0]        window,
    input  logic              counted,
    input  logic [5:0]        held,
    input  logic              learn,
    input  logic              guess,
    input  logic [10:0]       tracked,
    input  logic [3:0]        fine1_count,
    input  logic [5:0]        fine2_count,
    input  logic [10:0]       kick_mean,
    input  logic [3:0]        found_fine1,
    input  logic [5:0]        found_fine2,
    input  logic [5:0]        fine1_step,
    output logic signed [7:0] bias,
    output logic              learned,
    output logic signed [6:0] correction,
    output logic signed [5:0] trial_shift
);

    logic [2:0]         span_log;
    logic [6:0]         span, position;
    logic [10:0]        value;
    logic [15:0]        sum, sum_next;
    logic [10:0]        mean, word;
    logic signed [4:0]  fine1_moved;
    logic signed [16:0] difference;
    logic signed [20:0] product, rounded;
    logic signed [7:0]  bias_learned, bias_start;
    logic signed [8:0]  bias_average;
    logic signed [7:0]  reciprocal;
    logic signed [15:0] scaled;

    // Average over the last power of two of the lock window's decisions
    // The floor test passes on the window-th counted decision, so the sum restarts span decisions before it.
    always_comb begin
        if (window >= 6'd32)
            span_log = 3'd5;
        else if (window >= 6'd16)
            span_log = 3'd4;
        else if (window >= 6'd8)
            span_log = 3'd3;
        else
            span_log = 3'd2;
        span     = 7'd1 << span_log;
        position = {1'b0, held} + 7'd1;
    end

    // Add this cycle's fine-2 count and kick mean, in 1/32 code
    assign value    = {fine2_count, 5'd0} + kick_mean;
    assign sum_next = (position + span == {1'b0, window} + 7'd1 ? 16'd0 : sum) + {5'd0, value};
    assign mean     = 11'(sum_next >> span_log);

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            sum <= '0;
        else if (counted)
            sum <= sum_next;

    // Take the tracked word itself where a spell gave up before the floor test
    assign word = guess ? tracked : mean;

    // Compare the word with the search's own result as whole fine words, in 1/32 code
    // A borrow or carry of the correction moved fine-1 by one, worth the fine-1 step register.
    assign fine1_moved = $signed({1'b0, fine1_count}) - $signed({1'b0, found_fine1});
    assign difference  = fine1_moved * $signed({1'b0, fine1_step, 5'd0})
                         + $signed({6'd0, word}) - $signed({6'd0, found_fine2, 5'd0});
    assign product     = difference * $signed({1'b0, ratio});
    assign rounded     = (product + 21'sd16) >>> 5;

    // Store M times the whole fine word's move, in fine-2 codes
    assign bias_learned = rounded > 21'sd127 ? 8'sd127 : rounded < -21'sd128 ? -8'sd128 : 8'(rounded);

    // Average each later lock's bias with the one before, which halves the search's own noise in it
    assign bias_average = ($signed({bias[7], bias}) + $signed({bias_learned[7], bias_learned}) + 9'sd1) >>> 1;

    // Start from the lock point register, in fine-2 period steps, with the bias's sign
    // A lock point of lp makes the search end lp / (2 M t_fine2) codes long, so the bias is -lp in those steps.
    assign bias_start = lock_point == -8'sd128 ? 8'sd127 : -lock_point;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            bias    <= '0;
            learned <= 1'b0;
        end else if (clear) begin
            bias    <= bias_start;
            learned <= 1'b0;
        end else if (learn) begin
            bias    <= learned ? 8'(bias_average) : bias_learned;
            learned <= 1'b1;
        end

        // Estimate the bias from where the word stood when a spell before the first learning gave up
        // The first search from enable starts at register 16, not at the part's lock point, and a
        // restart with the same bias repeats the same search. The estimate is not a learning, so the
        // ceiling's longer wait and the floor test still hold for the next spell.
        else if (guess && !learned)
            bias <= bias_learned;

    // Divide by the new M through 256 / M, rounded
    always_comb begin
        case (ratio)
            4'd4:    reciprocal = 8'sd64;
            4'd5:    reciprocal = 8'sd51;
            4'd6:    reciprocal = 8'sd43;
            4'd7:    reciprocal = 8'sd37;
            default: reciprocal = 8'sd32;
        endcase
        scaled = bias * reciprocal;
    end

    // Give the search the bias over M and half of it, both rounded
    assign correction  = 7'((scaled + 16'sd128) >>> 8);
    assign trial_shift = 6'((scaled + 16'sd256) >>> 9);

endmodule
