// vertick_ctrl d_cosim top bench
`timescale 1ps/1ps

module vertick_ctrl_cosim_tb;

    localparam real REF_HALF = 10000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        early = 1'b0;
    logic        div_late = 1'b1;
    logic        window_early = 1'b0;
    logic        window_late = 1'b0;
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
        .ref_clk, .rst_n, .en, .early, .div_late, .window_early, .window_late, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2_high, .fine2_low,
        .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
    );

    // The same entry holding its codes with track low
    vertick_ctrl_cosim #(
        .TRACKING(1), .ENTRY_CYCLE(10), .COARSE(20), .FINE1(3), .FINE2(30), .HOLD(1)
    ) holding (
        .ref_clk, .rst_n, .en, .early, .div_late, .window_early, .window_late, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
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
        .ref_clk, .rst_n, .en, .early, .div_late, .window_early, .window_late, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go(), .tdc_clear(), .coarse_group(), .coarse_entry(), .fine1(),
        .fine2_high(plain_fine2_high), .fine2_low(plain_fine2_low), .kick_weight(), .go(), .acq(),
        .track(), .m(), .bias_pd(), .lock(), .lol(), .unreachable()
    );

    always #(REF_HALF) ref_clk = ~ref_clk;

    // Entries at cycle 0, reset and enabled as the loop deck does it
    // The supply ramp raises en and rst_n, reset pulses low from 0.8 to 1.05 ns, and the first
    // reference edge comes at 10 ns, so the entry comes before any write of the registers.
    localparam int ZERO_FINE2 = 30;

    logic        zero_rst_n = 1'b0;
    logic        zero_en = 1'b0;
    logic [23:0] zero_fine2_high[3], zero_fine2_low[3];
    logic [4:0]  zero_kick[3];
    logic [2:0]  zero_m[3];
    logic        zero_track[3], zero_lol[3], zero_tdc_clear[3];
    bit          zero_done = 1'b0;

    initial begin
        #500 zero_en = 1'b1;
        #50 zero_rst_n = 1'b1;
        #250 zero_rst_n = 1'b0;
        #250 zero_rst_n = 1'b1;
    end

    // Build one image with the compensation off and two with it on at 4 and 8 units a code
    for (genvar image = 0; image < 3; image++) begin : zero
        vertick_ctrl_cosim #(
            .TRACKING(1), .ENTRY_CYCLE(0), .COARSE(20), .FINE1(3), .FINE2(ZERO_FINE2),
            .KICK_UNITS(4 * image)
        ) entry_image (
            .ref_clk, .rst_n(zero_rst_n), .en(zero_en), .early, .div_late, .window_early, .window_late, .laps, .taps, .m_ratio,
            .k_offset, .g_quarter, .tdc_go(), .tdc_clear(zero_tdc_clear[image]), .coarse_group(),
            .coarse_entry(), .fine1(), .fine2_high(zero_fine2_high[image]),
            .fine2_low(zero_fine2_low[image]), .kick_weight(zero_kick[image]), .go(), .acq(),
            .track(zero_track[image]), .m(zero_m[image]), .bias_pd(), .lock(), .lol(zero_lol[image]),
            .unreachable()
        );
    end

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

    // Half the ceiling's kick weight of 31 in 1/32 code, at the given kick units a fine-2 code
    function automatic int ceiling_mean(input int units);
        ceiling_mean = units == 0 ? 0 : 31 * 16 / units;
    endfunction

    // The same entry given an M of 9, which the register refuses
    logic [3:0] bad_ratio = 4'd9;
    logic [2:0] bad_m;

    vertick_ctrl_cosim #(
        .TRACKING(1), .ENTRY_CYCLE(0), .COARSE(20), .FINE1(3), .FINE2(ZERO_FINE2), .KICK_UNITS(0)
    ) refused (
        .ref_clk, .rst_n(zero_rst_n), .en(zero_en), .early, .div_late, .window_early, .window_late, .laps, .taps,
        .m_ratio(bad_ratio), .k_offset, .g_quarter, .tdc_go(), .tdc_clear(), .coarse_group(),
        .coarse_entry(), .fine1(), .fine2_high(), .fine2_low(), .kick_weight(), .go(), .acq(),
        .track(), .m(bad_m), .bias_pd(), .lock(), .lol(), .unreachable()
    );

    // Check the entries at cycle 0 on the first falling edge and after the four writes
    // The gear takes no decision on that edge, so its word is still the entry's.
    initial begin
        int word, fine2_ones, expected;
        @(posedge zero_rst_n);
        @(negedge zero_rst_n);
        @(posedge zero_rst_n);
        @(negedge ref_clk);
        #2;
        $display("cycle 0 entries: first falling edge after reset at %0.3f ns", $realtime / 1000.0);
        word = zero[0].entry_image.entry.logic_top.ctrl.gear.integral;
        fine2_ones = $countones(zero_fine2_high[0]) + $countones(zero_fine2_low[0]);
        $display("cycle 0, KICK_UNITS 0: word %0d/32, fine-2 %0d, kick %0d, m %0d, track %b",
                 word, fine2_ones, zero_kick[0], zero_m[0], zero_track[0]);
        check("cycle 0, KICK_UNITS 0: word exactly FINE2 with a zero fraction at the first falling edge",
              word == ZERO_FINE2 * 32);
        check("cycle 0, KICK_UNITS 0: fine-2 at FINE2 on the ports, the kick at the ceiling's 31",
              fine2_ones == ZERO_FINE2 && zero_fine2_low[0][23] === 1'b1 && zero_fine2_high[0][5] === 1'b1
              && zero_fine2_high[0][6] === 1'b0 && zero_kick[0] === 5'd31 && zero_track[0] === 1'b1);
        check("cycle 0: m is 5 for M = 6 on m_ratio at the first falling edge",
              zero_m[0] === 3'd5 && zero_m[1] === 3'd5 && zero_m[2] === 3'd5);
        check("cycle 0: M, K, G and the kick units in the registers at the first falling edge",
              zero[0].entry_image.entry.logic_top.ctrl.ratio == 6
              && zero[0].entry_image.entry.logic_top.ctrl.k_offset == 14
              && zero[0].entry_image.entry.logic_top.ctrl.g_quarter == 5
              && zero[0].entry_image.entry.logic_top.ctrl.kick_per_code == 0
              && zero[1].entry_image.entry.logic_top.ctrl.kick_per_code == 4
              && zero[2].entry_image.entry.logic_top.ctrl.kick_per_code == 8);

        // The compensation on takes half the ceiling's weight off, 3.875 codes at 4 units, 1.9375 at 8
        for (int image = 1; image < 3; image++) begin
            case (image)
                1: word = zero[1].entry_image.entry.logic_top.ctrl.gear.integral;
                default: word = zero[2].entry_image.entry.logic_top.ctrl.gear.integral;
            endcase
            expected = ZERO_FINE2 * 32 - ceiling_mean(4 * image);
            fine2_ones = $countones(zero_fine2_high[image]) + $countones(zero_fine2_low[image]);
            $display("cycle 0, KICK_UNITS %0d: word %0d/32 against %0d/32, fine-2 %0d, kick %0d",
                     4 * image, word, expected, fine2_ones, zero_kick[image]);
            check($sformatf("cycle 0, KICK_UNITS %0d: word FINE2 less the ceiling's mean, fine-2 its whole part",
                            4 * image),
                  word == expected && fine2_ones == expected / 32 && zero_kick[image] === 5'd31);
        end

        // Let the four writes land, then check that none moved m or the registers or restarted
        repeat (5) @(posedge ref_clk);
        #2;
        check("cycle 0: m, registers and no restart kept through the four writes",
              zero_m[0] === 3'd5 && zero_m[1] === 3'd5 && zero_m[2] === 3'd5
              && zero[0].entry_image.entry.logic_top.ctrl.ratio == 6
              && zero[0].entry_image.entry.logic_top.ctrl.regs.error === 1'b0
              && zero[1].entry_image.entry.logic_top.ctrl.regs.error === 1'b0
              && zero[2].entry_image.entry.logic_top.ctrl.regs.error === 1'b0
              && zero_lol[0] === 1'b0 && zero_tdc_clear[0] === 1'b0 && zero_track[0] === 1'b1
              && zero[1].entry_image.entry.logic_top.ctrl.kick_per_code == 4);
        check("cycle 0: an M of 9 is not loaded, and its write sets the error bit",
              refused.entry.logic_top.ctrl.ratio == 8 && bad_m === 3'd7
              && refused.entry.logic_top.ctrl.regs.error === 1'b1);
        zero_done = 1'b1;
    end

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

        wait (zero_done);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "d_cosim top bench failed");
        $finish;
    end

endmodule
