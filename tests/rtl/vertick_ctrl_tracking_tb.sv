// vertick_ctrl tracking entry bench
`timescale 1ps/1ps

module vertick_ctrl_tracking_tb #(
    parameter int ENTRY_CYCLE = 40,
    parameter int COARSE      = 37,
    parameter int FINE1       = 3,
    parameter int FINE2       = 30
);

    localparam real REF_HALF = 10000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        early = 1'b1;
    logic [5:0]  laps = '0;
    logic [7:0]  taps = '1;
    logic [3:0]  m_ratio = 4'd8;
    logic [5:0]  k_offset = 6'd12;
    logic [5:0]  g_quarter = 6'd4;

    logic        tdc_go, tdc_clear, go, acq, track, bias_pd, lock, lol, unreachable;
    logic [7:0]  coarse_group, coarse_entry, fine1;
    logic [47:0] fine2;
    logic [2:0]  m;

    int passed = 0;
    int failed = 0;

    vertick_ctrl_tracking #(
        .ENTRY_CYCLE(ENTRY_CYCLE), .COARSE(COARSE), .FINE1(FINE1), .FINE2(FINE2)
    ) dut (
        .ref_clk, .rst_n, .en, .early, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2, .go, .acq, .track,
        .m, .bias_pd, .lock, .lol, .unreachable
    );

    always #(REF_HALF) ref_clk = ~ref_clk;

    // Checks
    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Position of the one high bit, or -1 unless exactly one bit is high
    function automatic int one_hot_index(input logic [7:0] select);
        one_hot_index = -1;
        if ($countones(select) == 1 && ^select !== 1'bx)
            for (int i = 0; i < 8; i++)
                if (select[i])
                    one_hot_index = i;
    endfunction

    // Count of a thermometer code from bit 0, or -1 if the ones are not contiguous from bit 0
    function automatic int thermometer(input logic [63:0] code, input int width);
        int count;
        bit  broken;
        count = 0;
        broken = 1'b0;
        for (int i = 0; i < width; i++)
            count += code[i];
        for (int i = 0; i < width; i++)
            if (code[i] !== (i < count))
                broken = 1'b1;
        thermometer = broken ? -1 : count;
    endfunction

    function automatic int coarse_code();
        int group, entry;
        group = one_hot_index(coarse_group);
        entry = one_hot_index(coarse_entry);
        coarse_code = (group < 0 || entry < 0) ? -1 : 8 * group + entry;
    endfunction

    function automatic int fine2_count();
        fine2_count = thermometer({16'd0, fine2}, 48);
    endfunction

    // Watch for any TDC step or search trial before the entry
    int tdc_pulses = 0;
    int early_starts = 0;
    bit entered = 1'b0;

    always @(posedge ref_clk) begin
        #2;
        if (tdc_go || tdc_clear)
            tdc_pulses++;
        if (!entered && go)
            early_starts++;
    end

    // Cases
    initial begin
        int cycle, peak, last, wrong_moves, moves;

        $display("vertick_ctrl_tracking bench: entry at cycle %0d, coarse %0d, fine-1 %0d, fine-2 %0d",
                 ENTRY_CYCLE, COARSE, FINE1, FINE2);

        // Reset after time zero, so the asynchronous reset sees an edge, then enable a cycle later
        #(0.5 * REF_HALF) rst_n = 1'b0;
        #(2.0 * REF_HALF) rst_n = 1'b1;
        cycle = 0;
        @(posedge ref_clk);
        cycle++;
        #1000 en = 1'b1;

        // Run to the cycle before the entry
        while (cycle < ENTRY_CYCLE - 1) begin
            @(posedge ref_clk);
            cycle++;
        end
        #2;
        check("before the entry: ring not armed, no tracking, bias up",
              go === 1'b0 && track === 1'b0 && acq === 1'b1 && bias_pd === 1'b0);

        // Read the ports just after the entry edge
        @(posedge ref_clk);
        cycle++;
        #2;
        entered = 1'b1;
        $display("entry edge %0d at %0.1f ns: coarse %0d (group %b, entry %b), fine-1 %b, fine-2 %0d",
                 cycle, $realtime / 1000.0, coarse_code(), coarse_group, coarse_entry, fine1,
                 fine2_count());
        check("at the entry: coarse ports one-hot and decoding to COARSE", coarse_code() == COARSE);
        check("at the entry: fine-1 thermometer at FINE1", thermometer({56'd0, fine1}, 8) == FINE1);
        check("at the entry: fine-2 thermometer at FINE2", fine2_count() == FINE2);
        check("at the entry: go and track high, acq low, bias up",
              go === 1'b1 && track === 1'b1 && acq === 1'b0 && bias_pd === 1'b0);
        check("no TDC step and no trial before the entry", tdc_pulses == 0 && early_starts == 0);

        // Hold the gear until the ring has run one reference period
        // early is high from the start, so a gear that moved on stale decisions shows here.
        @(posedge ref_clk);
        @(posedge ref_clk);
        #2;
        check("no gear move in the two cycles before the first decision", fine2_count() == FINE2);

        // Move fine-2 up on early decisions
        wrong_moves = 0;
        moves = 0;
        last = fine2_count();
        repeat (12) begin
            @(posedge ref_clk);
            #2;
            if (fine2_count() < last || fine2_count() < 0)
                wrong_moves++;
            if (fine2_count() > last)
                moves++;
            last = fine2_count();
        end
        peak = last;
        $display("after 12 early decisions: fine-2 %0d, %0d moves up", peak, moves);
        check("early decisions move fine-2 up and never down", wrong_moves == 0 && peak > FINE2);

        // Move fine-2 down on late decisions
        // The retimed decision changes a few ns after the reference edge, as the detector's does.
        #3000 early = 1'b0;
        wrong_moves = 0;
        moves = 0;
        repeat (16) begin
            @(posedge ref_clk);
            #2;
            if (fine2_count() > last || fine2_count() < 0)
                wrong_moves++;
            if (fine2_count() < last)
                moves++;
            last = fine2_count();
        end
        $display("after 16 late decisions: fine-2 %0d, %0d moves down", last, moves);
        check("late decisions move fine-2 down and never up", wrong_moves == 0 && last < peak);
        check("codes other than fine-2 held in tracking",
              coarse_code() == COARSE && thermometer({56'd0, fine1}, 8) == FINE1
              && go === 1'b1 && track === 1'b1 && acq === 1'b0 && tdc_pulses == 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "tracking entry bench failed");
        $finish;
    end

endmodule
