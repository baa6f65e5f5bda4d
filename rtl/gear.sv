// Tracking gear
module gear #(
    parameter int WORD_MAX = 48,
    parameter int FLOOR    = 0,
    parameter int CEILING  = 3
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       update,
    input  logic       early,
    input  logic [7:0] start,
    output logic [7:0] word
);

    // Integral word in fine-2 steps with four fractional bits
    logic [11:0] integral;
    logic [1:0]  shift;
    logic [3:0]  run;
    logic        last;
    logic        first;

    logic        reversal;
    logic [1:0]  shift_next;
    logic [3:0]  run_next;
    logic [12:0] step;
    logic [12:0] moved;

    // Halve the step on a reversal and double it after eight moves one way
    always_comb begin
        reversal   = !first && (early != last);
        shift_next = shift;
        run_next   = run + 4'd1;
        if (reversal) begin
            run_next = 4'd1;
            if (shift > 2'(FLOOR))
                shift_next = shift - 2'd1;
        end else if (run == 4'd7) begin
            run_next = 4'd0;
            if (shift < 2'(CEILING))
                shift_next = shift + 2'd1;
        end
        step = 13'd1 << shift_next;
    end

    // Move towards a longer period when the DCO is fast, within the fine range
    always_comb begin
        if (early)
            moved = {1'b0, integral} + step;
        else if ({1'b0, integral} < step)
            moved = 13'd0;
        else
            moved = {1'b0, integral} - step;
        if (moved > 13'(WORD_MAX * 16))
            moved = 13'(WORD_MAX * 16);
    end

    // Update on the falling reference edge, like the search
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            shift    <= 2'(CEILING);
            run      <= '0;
            last     <= 1'b0;
            first    <= 1'b1;
        end else if (load) begin
            integral <= {start, 4'b0000};
            shift    <= 2'(CEILING);
            run      <= '0;
            last     <= 1'b0;
            first    <= 1'b1;
        end else if (update) begin
            integral <= moved[11:0];
            shift    <= shift_next;
            run      <= run_next;
            last     <= early;
            first    <= 1'b0;
        end
    end

    assign word = integral[11:4];

endmodule
