// vertick_ctrl d_cosim top bench
`timescale 1ps/1ps

module vertick_ctrl_cosim_tb;

    localparam real REF_HALF = 10000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        early = 1'b0;
    logic        div_late = 1'b1;
    logic [5:0]  laps = '0;
    logic [7:0]  taps = '1;
    logic [3:0]  m_ratio = 4'd6;
    logic [5:0]  k_offset = 6'd14;
    logic [5:0]  g_quarter = 6'd5;

    logic        tdc_go, tdc_clear, go, acq, track, bias_pd, lock, lol, unreachable;
    logic [7:0]  coarse_group, coarse_entry, fine1;
    logic [23:0] fine2_high, fine2_low;
    logic [4:0]  kick_weight;
    logic [2:0]  m;

    logic        hold_tdc_go, hold_tdc_clear, hold_go, hold_acq, hold_track, hold_bias_pd, hold_lock;
    logic        hold_lol, hold_unreachable;
    logic [7:0]  hold_group, hold_entry, hold_fine1;
    logic [23:0] hold_fine2_high, hold_fine2_low;
    logic [4:0]  hold_kick;
    logic [2:0]  hold_m;

    int passed = 0;
    int failed = 0;

    vertick_ctrl_cosim #(
        .TRACKING(1), .ENTRY_CYCLE(10), .COARSE(20), .FINE1(3), .FINE2(30)
    ) dut (
        .ref_clk, .rst_n, .en, .early, .div_late, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2_high, .fine2_low,
        .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
    );

    // The same entry holding its codes with track low
    vertick_ctrl_cosim #(
        .TRACKING(1), .ENTRY_CYCLE(10), .COARSE(20), .FINE1(3), .FINE2(30), .HOLD(1)
    ) holding (
        .ref_clk, .rst_n, .en, .early, .div_late, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go(hold_tdc_go), .tdc_clear(hold_tdc_clear), .coarse_group(hold_group),
        .coarse_entry(hold_entry), .fine1(hold_fine1), .fine2_high(hold_fine2_high),
        .fine2_low(hold_fine2_low), .kick_weight(hold_kick), .go(hold_go), .acq(hold_acq),
        .track(hold_track), .m(hold_m), .bias_pd(hold_bias_pd), .lock(hold_lock), .lol(hold_lol),
        .unreachable(hold_unreachable)
    );

    // The same entry without the kick's mean compensation
    logic [23:0] plain_fine2_high, plain_fine2_low;

    vertick_ctrl_cosim #(
        .TRACKING(1), .ENTRY_CYCLE(10), .COARSE(20), .FINE1(3), .FINE2(30), .KICK_UNITS(0)
    ) plain (
        .ref_clk, .rst_n, .en, .early, .div_late, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go(), .tdc_clear(), .coarse_group(), .coarse_entry(), .fine1(),
        .fine2_high(plain_fine2_high), .fine2_low(plain_fine2_low), .kick_weight(), .go(), .acq(),
        .track(), .m(), .bias_pd(), .lock(), .lol(), .unreachable()
    );

    always #(REF_HALF) ref_clk = ~ref_clk;

    // Count changes of the held fine-2 code after the entry
    int hold_changes = 0;
    bit hold_watch = 1'b0;

    always @(hold_fine2_high or hold_fine2_low or hold_kick or hold_track)
        if (hold_watch)
            hold_changes++;

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    initial begin
        $display("vertick_ctrl_cosim bench: M 6, K 14, G 5 as constant inputs, entry at cycle 10");

        // Reset after time zero, then enable
        #(0.5 * REF_HALF) rst_n = 1'b0;
        #(2.0 * REF_HALF) rst_n = 1'b1;
        #1000 en = 1'b1;

        // Read the registers and the entry codes after the entry
        repeat (12) @(posedge ref_clk);
        #2;
        $display("registers M %0d, K %0d, G %0d, error %b; m %0d, fine-2 %0d, kick %0d",
                 dut.entry.logic_top.ctrl.ratio, dut.entry.logic_top.ctrl.k_offset,
                 dut.entry.logic_top.ctrl.g_quarter, dut.entry.logic_top.ctrl.regs.error, m,
                 $countones(fine2_high) + $countones(fine2_low), kick_weight);
        check("M, K and G written from the constant inputs without an error",
              dut.entry.logic_top.ctrl.ratio == 6 && dut.entry.logic_top.ctrl.k_offset == 14
              && dut.entry.logic_top.ctrl.g_quarter == 5 && dut.entry.logic_top.ctrl.regs.error === 1'b0);
        // The gear enters at FINE2 less the kick's mean, 3.875 codes at the reset registers
        check("tracking entered at M = 6 with fine-2 at 26 across both halves",
              m == 3'd5 && track === 1'b1 && $countones(fine2_high) + $countones(fine2_low) == 26
              && fine2_low[23] === 1'b1 && fine2_high[1] === 1'b1 && fine2_high[2] === 1'b0);
        check("no TDC step and no restart after the writes", tdc_clear === 1'b0 && lol === 1'b0);
        check("KICK_UNITS 0 enters at fine-2 30 with the compensation off",
              plain.entry.logic_top.ctrl.kick_per_code == 5'd0 && plain.entry.logic_top.ctrl.regs.error === 1'b0
              && $countones(plain_fine2_high) + $countones(plain_fine2_low) == 30);

        // Toggle the decisions and check that the holding image keeps its codes
        check("HOLD: ring armed with acq and track low, fine-2 at 30, no kick",
              hold_go === 1'b1 && hold_acq === 1'b0 && hold_track === 1'b0 && hold_m == 3'd5
              && $countones(hold_fine2_high) + $countones(hold_fine2_low) == 30 && hold_kick === 5'd0);
        hold_watch = 1'b1;
        repeat (20) begin
            @(posedge ref_clk);
            #3000 early = ~early;
        end
        hold_watch = 1'b0;
        $display("HOLD: %0d changes of fine-2, kick or track over 20 toggled decisions", hold_changes);
        check("HOLD: codes, kick and track held over 20 toggled decisions",
              hold_changes == 0 && hold_lol === 1'b0 && hold_tdc_clear === 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "d_cosim top bench failed");
        $finish;
    end

endmodule
