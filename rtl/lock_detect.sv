// Lock and loss-of-lock detection
module lock_detect #(
    parameter int CEILING_WAIT       = 16,
    parameter int FIRST_CEILING_WAIT = 48,
    parameter int RUN_DROP           = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       tracking,
    input  logic       deciding,
    input  logic       reversal,
    input  logic [2:0] level,
    input  logic [2:0] level_floor,
    input  logic [2:0] level_ceiling,
    input  logic       pushed_end,
    input  logic       div_late,
    input  logic       window_early,
    input  logic       window_late,
    input  logic       learned,
    input  logic       carried,
    input  logic [5:0] window,
    input  logic [10:0] tracked,
    input  logic [5:0] drift_limit,
    output logic       lock,
    output logic       lol,
    output logic       lost,
    output logic       counted,
    output logic [5:0] held,
    output logic       learn,
    output logic       gave_up
);

    logic [5:0]  at_ceiling, run_high, since_anchor;
    logic [10:0] lock_tracked, drift;
    logic       in_window, outside_last, clean, settled;
    logic       near_floor, high, qualified, floor_met, short_met;
    logic       slipped, running_away, drifted, stuck, late, restart, drop;

    // Count decisions at the floor or one level above with the phase window held
    // The window samplers flag div more than the window from the lock point on either side.
    assign in_window     = !window_early && !window_late;
    assign near_floor = level <= level_floor + 3'd1;
    assign high       = level >= level_floor + 3'd2;
    assign qualified  = near_floor && in_window;
    assign counted    = deciding && !lost && qualified;
    assign floor_met  = qualified && held + 6'd1 >= window;

    // Lock a relock with a learned bias at its first reversal, while the window has held since tracking began
    // The gear cannot reach its floor by cycle 40 of a relock, and a reversal inside the window
    // is a phase crossing near the lock point. After a carry the word lands by an estimated step and
    // the gear starts at its ceiling again, so lock waits for the floor test there.
    assign short_met = learned && !carried && reversal && clean && in_window;

    // Drop lock without a restart, and let the gear pull the phase back
    // Two samples outside the window in a row are a phase step. RUN_DROP equal decisions taken two or
    // more levels above the floor are a slew that the gear has not turned. A word that has moved more
    // than the drift limit within one lock window of decisions is a frequency step. The anchor moves
    // on every lock window, so a slow temperature drift that the gear follows keeps lock.
    assign drift        = tracked > lock_tracked ? tracked - lock_tracked : lock_tracked - tracked;
    assign slipped      = !in_window && outside_last;
    assign running_away = high && !reversal && run_high + 6'd1 >= 6'(RUN_DROP);
    assign drifted      = drift > {drift_limit, 5'd0};
    assign drop         = lock && (slipped || running_away || drifted);

    // Drop lock and restart from the TDC step at the ceiling, when div reads low after the edge, or at an end of fine-2
    // The ceiling waits longer before the first learned bias, because that search is biased.
    assign stuck   = level == level_ceiling
                     && at_ceiling + 6'd1 >= 6'(learned ? CEILING_WAIT : FIRST_CEILING_WAIT);
    assign late    = !div_late;
    assign restart = stuck || late || pushed_end;

    // Learn the bias when the floor test first passes in each tracking spell
    assign learn = deciding && !lost && !restart && !drop && floor_met && !settled;

    // Flag a restart at an end of fine-2 or at the ceiling, where the word shows the search's bias
    assign gave_up = deciding && !lost && (stuck || pushed_end);

    // Judge each decision on the falling reference edge where the gear takes it
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            held         <= '0;
            at_ceiling   <= '0;
            run_high     <= '0;
            lock_tracked <= '0;
            since_anchor <= '0;
            outside_last <= 1'b0;
            clean        <= 1'b1;
            settled      <= 1'b0;
            lock         <= 1'b0;
            lol          <= 1'b0;
            lost         <= 1'b0;
        end else if (!tracking) begin
            held         <= '0;
            at_ceiling   <= '0;
            run_high     <= '0;
            outside_last <= 1'b0;
            clean        <= 1'b1;
            settled      <= 1'b0;
            lock         <= 1'b0;
            lost         <= 1'b0;
        end else if (deciding && !lost) begin
            held         <= qualified && !drop ? (held == 6'd63 ? held : held + 6'd1) : '0;
            at_ceiling   <= level == level_ceiling ? (at_ceiling == 6'd63 ? at_ceiling : at_ceiling + 6'd1) : '0;
            run_high     <= !high ? 6'd0 : reversal ? 6'd1 : (run_high == 6'd63 ? run_high : run_high + 6'd1);
            outside_last <= !in_window;
            if (!in_window)
                clean <= 1'b0;

            // Move the drift's anchor to the word once a lock window of decisions has passed
            since_anchor <= lock && since_anchor + 6'd1 < window ? since_anchor + 6'd1 : '0;
            if (lock && since_anchor + 6'd1 >= window)
                lock_tracked <= tracked;
            if (restart) begin
                lock    <= 1'b0;
                lol     <= 1'b1;
                lost    <= 1'b1;
            end else if (drop) begin
                lock    <= 1'b0;
                lol     <= 1'b1;
                clean   <= 1'b0;
            end else if (floor_met || short_met) begin
                lock    <= 1'b1;
                lol     <= 1'b0;
                settled <= settled || floor_met;
                if (!lock)
                    lock_tracked <= tracked;
            end
        end
    end

endmodule
