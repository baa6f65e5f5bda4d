// vertick_ctrl tracking entry for benches
// A bench-only stand-in for vertick_ctrl with the same ports in the same order. It skips the TDC
// step and the search, and at a chosen reference cycle leaves the logic as the sequencer does
// after ALIGN and FIRST, at the codes given by its parameters. vertick_ctrl_cosim runs it in d_cosim.
`timescale 1ps/1ps

module vertick_ctrl_tracking #(
    parameter int ENTRY_CYCLE     = 40,
    parameter int COARSE          = 12,
    parameter int FINE1           = 4,
    parameter int FINE2           = 24,
    parameter int HOLD            = 0,
    parameter int HOLD_KICK_WEIGHT = 0,
    parameter int BIAS_WAIT       = 32
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    input  logic        early,
    input  logic        div_late,
    input  logic        window_early,
    input  logic        window_late,
    input  logic        ring_stopped,
    input  logic [5:0]  laps,
    input  logic [7:0]  taps,
    output logic        tdc_go,
    output logic        tdc_clear,
    output logic [7:0]  coarse_group,
    output logic [7:0]  coarse_entry,
    output logic [7:0]  fine1,
    output logic [47:0] fine2,
    output logic [4:0]  kick_weight,
    output logic        go,
    output logic        acq,
    output logic        track,
    output logic [2:0]  m,
    output logic        bias_pd,
    output logic        lock,
    output logic        lol,
    output logic        unreachable
);

    vertick_ctrl #(
        .BIAS_WAIT(BIAS_WAIT)
    ) ctrl (
        .ref_clk, .rst_n, .en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .early, .div_late,
        .window_early, .window_late, .ring_stopped, .laps, .taps, .tdc_go, .tdc_clear, .coarse_group,
        .coarse_entry, .fine1, .fine2,
        .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
    );

    // Check the parameters
    initial begin
        if (ENTRY_CYCLE < 0 || COARSE < 0 || COARSE > 63 || FINE1 < 0 || FINE1 > 8
            || FINE2 < 0 || FINE2 > 48 || BIAS_WAIT < 2 || HOLD_KICK_WEIGHT < 0 || HOLD_KICK_WEIGHT > 31)
            $fatal(1, "vertick_ctrl_tracking: error, parameters out of range");
    end

    // Hold the sequencer in its bias wait until the entry, so no TDC step or trial runs
    // Holding the state as well keeps a sequencer that missed its reset out of TRACK.
    initial begin
        force ctrl.sequencer.state = ctrl.sequencer.BIAS;
        force ctrl.sequencer.count = '0;
    end

    // Enter tracking on the ENTRY_CYCLE-th rising reference edge after reset
    // ENTRY_CYCLE 0 enters at the release of reset, so the ring starts on the first edge.
    // The deposits come 1 ps after the edge, after the logic's own updates at that edge.
    // Wait for a falling reset, because a d_cosim run's rst_n reads low from time zero with no
    // edge, rises as the logic supply comes up, and only then pulses low to reset the registers.
    // The entry takes M and the kick units from the register block as it stands. At cycle 0 no
    // write through the register port has landed yet, so a top that sets them by writes must load
    // them into the registers at the release of reset, as vertick_ctrl_cosim does.
    initial begin
        @(negedge rst_n);
        @(posedge rst_n);
        repeat (ENTRY_CYCLE) @(posedge ref_clk);
        #1;
        if (en !== 1'b1)
            $display("vertick_ctrl_tracking: error, en is low at the entry cycle");

        // Leave the sequencer in TRACK with its outputs registered as after FIRST
        release ctrl.sequencer.state;
        release ctrl.sequencer.count;
        ctrl.sequencer.count       = '0;
        ctrl.sequencer.state       = ctrl.sequencer.TRACK;
        ctrl.sequencer.bias_pd     = 1'b0;
        ctrl.sequencer.tdc_clear   = 1'b0;
        ctrl.sequencer.tdc_go      = 1'b0;
        ctrl.sequencer.go          = 1'b1;
        ctrl.sequencer.acq         = 1'b0;
        ctrl.sequencer.track       = 1'b1;
        ctrl.sequencer.load_preset = 1'b0;
        ctrl.sequencer.decide      = 1'b0;
        ctrl.sequencer.load_gear   = 1'b0;
        ctrl.sequencer.use_stored  = 1'b0;
        ctrl.sequencer.halted      = 1'b0;

        // Set the divider's ratio from M, as the preset does
        ctrl.sequencer.m           = 3'(ctrl.ratio - 4'd1);

        // Set the search's code register as a finished search leaves it
        ctrl.search.base     = 8'(COARSE);
        ctrl.search.trial    = '0;
        ctrl.search.index    = 4'd14;
        ctrl.search.fine1    = 4'(FINE1);
        ctrl.search.fine2    = 6'(FINE2);
        ctrl.search.past_end = '0;

        // Load the gear as FIRST does, at its ceiling with no decision yet
        // The word enters at FINE2 less the kick's mean at the ceiling, as the gear's own load does,
        // which is FINE2 with a zero fraction where the kick or its compensation is off.
        ctrl.gear.integral    = FINE2 * 32 > ctrl.gear.mean_entry ? 12'(FINE2 * 32 - ctrl.gear.mean_entry) : '0;
        ctrl.gear.level       = ctrl.gear.bound_high;
        ctrl.gear.run         = '0;
        ctrl.gear.last        = 1'b0;
        ctrl.gear.first       = 1'b1;
        ctrl.gear.accumulator = '0;
        ctrl.gear.carry       = 1'b0;
        ctrl.gear.kick_weight = ctrl.kick_ceiling;
        ctrl.gear.active      = 1'b1;

        // Hold the codes with track low where HOLD is set, so the ring free-runs at them with no kick
        // The gear stays unloaded, so fine-2 is the search register's FINE2 and kick_weight is 0.
        if (HOLD != 0) begin
            ctrl.gear.active      = 1'b0;
            ctrl.gear.kick_weight = '0;
            force ctrl.sequencer.track  = 1'b0;
            force ctrl.sequencer.update = 1'b0;

            // Hold the kick bank's weight where HOLD_KICK_WEIGHT is set, so a bench that drives the kick
            // node itself sees the bank act. The gear clears its weight on every edge with track low,
            // so the weight is forced.
            if (HOLD_KICK_WEIGHT != 0) begin
                force ctrl.gear.kick_weight = 5'(HOLD_KICK_WEIGHT);
                $display("vertick_ctrl_tracking: holding the kick weight at %0d", HOLD_KICK_WEIGHT);
            end
            $display("vertick_ctrl_tracking: holding at %0.3f ns, coarse %0d, fine-1 %0d, fine-2 %0d",
                     $realtime / 1000.0, COARSE, FINE1, FINE2);
        end

        // Otherwise hold the gear until the detector has seen one reference period of the running ring
        // The ring starts on the next edge, so the first sample that means anything is two edges
        // on, as in the sequence. The release keeps update low until the sequencer's next edge.
        else begin
            force ctrl.sequencer.update = 1'b0;
            $display("vertick_ctrl_tracking: tracking at %0.3f ns, coarse %0d, fine-1 %0d, fine-2 %0d",
                     $realtime / 1000.0, COARSE, FINE1, FINE2);
            @(posedge ref_clk);
            @(negedge ref_clk);
            #1;
            release ctrl.sequencer.update;
        end
    end

endmodule
