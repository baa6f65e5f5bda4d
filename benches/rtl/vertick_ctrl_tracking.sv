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
    parameter int BIAS_WAIT       = 32,
    parameter int FINE1_IN_FINE2  = 20,
    parameter int COARSE_IN_FINE2 = 128
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        early,
    input  logic [5:0]  laps,
    input  logic [7:0]  taps,
    input  logic [3:0]  m_ratio,
    input  logic [5:0]  k_offset,
    input  logic [5:0]  g_quarter,
    output logic        tdc_go,
    output logic        tdc_clear,
    output logic [7:0]  coarse_group,
    output logic [7:0]  coarse_entry,
    output logic [7:0]  fine1,
    output logic [47:0] fine2,
    output logic        go,
    output logic        acq,
    output logic        track,
    output logic [2:0]  m,
    output logic        bias_pd,
    output logic        lock,
    output logic        lol,
    output logic        unreachable
);

    // Search word that gives FINE1 fine-1 cells, with fine-2 at the middle of its 48 loads
    localparam int SEARCH_WORD = FINE1 * FINE1_IN_FINE2 + 24;

    // Sequencer state TRACK, as numbered in its state type
    localparam logic [3:0] TRACK_STATE = 4'd10;

    vertick_ctrl #(
        .BIAS_WAIT(BIAS_WAIT),
        .FINE1_IN_FINE2(FINE1_IN_FINE2),
        .COARSE_IN_FINE2(COARSE_IN_FINE2)
    ) ctrl (
        .ref_clk, .rst_n, .en, .early, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2, .go, .acq, .track,
        .m, .bias_pd, .lock, .lol, .unreachable
    );

    // Check the parameters
    initial begin
        if (ENTRY_CYCLE < 0 || COARSE < 0 || COARSE > 63 || FINE1 < 0 || FINE1 > 8
            || FINE2 < 0 || FINE2 > 48 || BIAS_WAIT < 2 || SEARCH_WORD > 255)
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
    initial begin
        wait (rst_n === 1'b0);
        wait (rst_n === 1'b1);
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

        // Set the search's code register as a finished search leaves it
        ctrl.search.base  = 8'(COARSE);
        ctrl.search.trial = '0;
        ctrl.search.raise = 1'b0;
        ctrl.search.index = 4'd13;
        ctrl.search.word  = 8'(SEARCH_WORD);

        // Load the gear as FIRST does, at its ceiling with no decision yet
        ctrl.gear.integral = 12'(FINE2 * 16);
        ctrl.gear.shift    = 2'(ctrl.gear.CEILING);
        ctrl.gear.run      = '0;
        ctrl.gear.last     = 1'b0;
        ctrl.gear.first    = 1'b1;

        // Hold the gear until the detector has seen one reference period of the running ring
        // The ring starts on the next edge, so the first sample that means anything is two edges
        // on, as in the sequence. The release keeps update low until the sequencer's next edge.
        force ctrl.sequencer.update = 1'b0;
        $display("vertick_ctrl_tracking: tracking at %0.3f ns, coarse %0d, fine-1 %0d, fine-2 %0d",
                 $realtime / 1000.0, COARSE, FINE1, FINE2);
        @(posedge ref_clk);
        @(negedge ref_clk);
        #1;
        release ctrl.sequencer.update;
    end

endmodule
