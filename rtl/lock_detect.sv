// Lock and loss-of-lock detection
module lock_detect #(
    parameter int SHORT_WINDOW   = 1,
    parameter int CEILING_WAIT   = 16,
    parameter int FIRST_CEILING_WAIT = 48,
    parameter int REGULAR_RUN    = 7
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       tracking,
    input  logic       deciding,
    input  logic       reversal,
    input  logic [2:0] run,
    input  logic [2:0] level,
    input  logic [2:0] level_floor,
    input  logic [2:0] level_ceiling,
    input  logic       pushed_end,
    input  logic       div_late,
    input  logic       learned,
    input  logic [5:0] window,
    output logic       lock,
    output logic       lol,
    output logic       lost,
    output logic       settled
);

    logic [5:0] regular, reversals, at_ceiling;
    logic       regular_now, floor_met, short_met, stuck, late;

    // Count decisions at the floor with a reversal at least every REGULAR_RUN + 1 decisions
    // Eight decisions one way raise the gear, so 7 asks only that the gear sits at its floor. With the
    // floor's kick of one unit, runs of five to seven came often in lock in the smoke bench's loop.
    assign regular_now = level == level_floor && run <= 3'(REGULAR_RUN);

    // Lock on the floor test, or after a relock at the first reversal
    // A relock has its bias learned, so the search ends near the tracked word, but the gear cannot
    // reach its floor by cycle 40. A reversal is a phase crossing, so the phase error is then within
    // one cycle's move of the kick and the frequency error.
    assign floor_met = regular_now && regular + 6'd1 >= window;
    assign short_met = learned && reversal && reversals + 6'd1 >= 6'(SHORT_WINDOW);

    // Lose lock at the ceiling, when div reads low after the edge, or at an end of fine-2
    // The ceiling waits longer before the first learned bias, because that search is biased.
    assign stuck = level == level_ceiling
                   && at_ceiling + 6'd1 >= 6'(learned ? CEILING_WAIT : FIRST_CEILING_WAIT);
    assign late  = !div_late;

    // Judge each decision on the falling reference edge where the gear takes it
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            regular     <= '0;
            reversals   <= '0;
            at_ceiling  <= '0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            lost        <= 1'b0;
            settled     <= 1'b0;
        end else if (!tracking) begin
            regular     <= '0;
            reversals   <= '0;
            at_ceiling  <= '0;
            lock        <= 1'b0;
            lost        <= 1'b0;
            settled     <= 1'b0;
        end else if (deciding && !lost) begin
            regular     <= regular_now ? (regular == 6'd63 ? regular : regular + 6'd1) : '0;
            if (reversal && reversals != 6'd63)
                reversals <= reversals + 6'd1;
            at_ceiling  <= level == level_ceiling ? (at_ceiling == 6'd63 ? at_ceiling : at_ceiling + 6'd1) : '0;
            if (stuck || late || pushed_end) begin
                lock    <= 1'b0;
                lol     <= 1'b1;
                lost    <= 1'b1;
                settled <= 1'b0;
            end else if (floor_met || short_met) begin
                lock    <= 1'b1;
                lol     <= 1'b0;
                settled <= settled || floor_met;
            end
        end
    end

endmodule
