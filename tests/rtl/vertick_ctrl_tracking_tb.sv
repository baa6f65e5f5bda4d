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
    logic        div_late = 1'b1;
    logic        window_early = 1'b0;
    logic        window_late = 1'b0;
    logic        ring_stopped = 1'b1;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = 4'd13;
    logic [7:0]  reg_wdata = '0;
    logic [7:0]  reg_rdata;
    logic [4:0]  kick_weight;

    logic        tdc_go, tdc_clear, go, acq, track, bias_pd, lock, lol, unreachable;
    logic [7:0]  coarse_group, coarse_entry, fine1;
    logic [47:0] fine2;
    logic [2:0]  m;

    int passed = 0;
    int failed = 0;

    vertick_ctrl_tracking #(
        .ENTRY_CYCLE(ENTRY_CYCLE), .COARSE(COARSE), .FINE1(FINE1), .FINE2(FINE2)
    ) dut (
        .ref_clk, .rst_n, .en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .early, .div_late,
        .window_early, .window_late, .ring_stopped, .laps, .taps,
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2, .kick_weight, .go, .acq, .track,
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

    // Write a register on the next rising reference edge
    task automatic write_register(input logic [4:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        #1;
        reg_we = 1'b0;
        reg_addr = 4'd13;
    endtask

    // Read the gear level, register 13, where the address rests between writes
    function automatic int gear_level();
        gear_level = reg_addr == 4'd13 ? int'(reg_rdata) : -1;
    endfunction

    // Reference tracking law, in 1/32 fine-2 codes
    int law_word, law_level, law_run, law_accumulator, law_carry, law_floor, law_ceiling;
    int law_kick_ceiling, law_units;
    bit law_last, law_first;

    // Half a kick weight in 1/32 code
    function automatic int law_mean(input int weight);
        law_mean = law_units == 0 ? 0 : weight * 16 / law_units;
    endfunction

    task automatic law_decide(input bit decision);
        int step, weight_before;
        weight_before = law_kick();
        if (!law_first && decision != law_last) begin
            law_run = 1;
            if (law_level > law_floor)
                law_level--;
        end else begin
            law_run++;
            if (law_run == 8) begin
                law_run = 0;
                if (law_level < law_ceiling)
                    law_level++;
            end
        end
        law_level = law_level < law_floor ? law_floor : law_level > law_ceiling ? law_ceiling : law_level;
        step = 1 << law_level;
        law_word = (decision ? law_word + step : law_word - step) + law_mean(weight_before) - law_mean(law_kick());
        if (law_word < 0)
            law_word = 0;
        if (law_word > 48 * 32)
            law_word = 48 * 32;
        law_accumulator += law_word % 32;
        law_carry = law_accumulator >= 32;
        law_accumulator %= 32;
        law_last = decision;
        law_first = 1'b0;
    endtask

    function automatic int law_fine2();
        law_fine2 = law_word / 32 + ((law_carry && law_word / 32 < 48) ? 1 : 0);
    endfunction

    function automatic int law_kick();
        law_kick = law_kick_ceiling >> (law_ceiling - law_level);
        if (law_kick == 0 && law_kick_ceiling != 0)
            law_kick = 1;
    endfunction

    // Run decisions through the gear and the reference law and count differences
    // Each decision comes 3 ns after a rising edge, the gear takes it on the falling edge, and the
    // codes are read 2 ps after the next rising edge. Odds are in sixteenths for early.
    int lowest_level, highest_level;

    task automatic compare_law(input string name, input int seed, input int odds, input int decisions);
        int wrong, fine2_expected, kick_expected, moves;
        bit decision;
        wrong = 0;
        moves = 0;
        lowest_level = 7;
        highest_level = 0;

        // Start the law from the gear's state just after a rising edge
        @(posedge ref_clk);
        #2;
        law_word = dut.ctrl.gear.integral;
        law_level = dut.ctrl.gear.level;
        law_run = dut.ctrl.gear.run;
        law_accumulator = dut.ctrl.gear.accumulator;
        law_last = dut.ctrl.gear.last;
        law_first = dut.ctrl.gear.first;
        for (int i = 0; i < decisions; i++) begin
            decision = ($urandom(seed) % 16) < odds;
            seed = seed + 7919;
            #2998 early = decision;
            law_decide(decision);
            fine2_expected = law_fine2();
            kick_expected = law_kick();
            @(posedge ref_clk);
            #2;
            if (fine2_count() != fine2_expected || kick_weight !== 5'(kick_expected)
                || gear_level() != law_level) begin
                wrong++;
                if (wrong <= 5)
                    $display("%s: decision %0d early %0d: fine-2 %0d kick %0d level %0d, law %0d %0d %0d",
                             name, i, decision, fine2_count(), kick_weight, gear_level(),
                             fine2_expected, kick_expected, law_level);
            end
            if (law_level < lowest_level)
                lowest_level = law_level;
            if (law_level > highest_level)
                highest_level = law_level;
        end
        $display("%s: %0d decisions, %0d differ from the law, levels %0d to %0d", name, decisions,
                 wrong, lowest_level, highest_level);
        check({name, ": fine-2, kick weight and level follow the law"}, wrong == 0);
    endtask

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
        int cycle, peak, last, wrong_moves, moves, ceiling_decisions;
        bit clear_seen;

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
        // Start the reference law as the gear loads, at the ceiling of 4 with the kick at 31
        // The word enters at FINE2 less the kick's mean, half of 31 units at 4 units a code.
        law_floor = 1;
        law_ceiling = 4;
        law_kick_ceiling = 31;
        law_units = 4;
        law_word = FINE2 * 32 - law_mean(31);
        law_level = 4;
        law_run = 0;
        law_accumulator = 0;
        law_carry = 0;
        law_first = 1'b1;
        check("at the entry: fine-2 thermometer at FINE2 less the kick's mean", fine2_count() == law_fine2());
        check("at the entry: go and track high, acq low, bias up",
              go === 1'b1 && track === 1'b1 && acq === 1'b0 && bias_pd === 1'b0);
        check("no TDC step and no trial before the entry", tdc_pulses == 0 && early_starts == 0);
        check("at the entry: gear at its ceiling of 4 with the kick at 31",
              gear_level() == 4 && kick_weight === 5'd31);

        // Hold the gear until the ring has run one reference period
        // early is high from the start, so a gear that moved on stale decisions shows here.
        @(posedge ref_clk);
        @(posedge ref_clk);
        #2;
        check("no gear move in the two cycles before the first decision", fine2_count() == law_fine2());

        // Move fine-2 up on early decisions, then follow late ones, each checked against the law
        // The retimed decision changes a few ns after the reference edge, as the detector's does.
        wrong_moves = 0;
        moves = 0;
        for (int i = 0; i < 28; i++) begin
            if (i == 12)
                #3000 early = 1'b0;
            law_decide(early);
            @(posedge ref_clk);
            #2;
            if (fine2_count() != law_fine2() || kick_weight !== 5'(law_kick()) || gear_level() != law_level)
                wrong_moves++;
            if (i == 11)
                peak = fine2_count();
        end
        last = fine2_count();
        $display("after 12 early decisions fine-2 %0d, after 16 late ones %0d, %0d differ from the law",
                 peak, last, wrong_moves);
        check("early decisions move fine-2 up", peak > FINE2);
        check("late decisions move fine-2 back down", last < peak);
        check("fine-2, kick weight and level follow the law from the entry", wrong_moves == 0);
        check("codes other than fine-2 held in tracking",
              coarse_code() == COARSE && thermometer({56'd0, fine1}, 8) == FINE1
              && go === 1'b1 && track === 1'b1 && acq === 1'b0 && tdc_pulses == 0);

        // Compare the gear with the reference law over random decisions
        // Decisions of even odds reverse often, so the gear falls to its floor and the fraction moves.
        compare_law("even odds, floor 1", 32'd11, 2, 200);
        check("the gear reaches its floor of 1 under even odds", lowest_level == 1);

        // Raise the floor and the kick register, then run mostly one way so the gear climbs
        write_register(4'd3, 8'd2);
        write_register(4'd5, 8'd20);
        law_floor = 2;
        law_kick_ceiling = 20;
        compare_law("floor 2, kick 20, mostly early", 32'd23, 15, 80);
        check("the gear stays at or above a floor of 2", lowest_level >= 2);
        check("runs of early decisions raise the gear to its ceiling", highest_level == 4);

        // Turn the kick's mean off and check the plain law
        write_register(4'd15, 8'd0);
        law_units = 0;
        compare_law("no mean compensation, even odds", 32'd37, 8, 60);
        write_register(4'd15, 8'd3);
        #1;
        check("3 kick units a code is refused", dut.ctrl.kick_per_code == 5'd0 && dut.ctrl.regs.error === 1'b1);
        write_register(4'd15, 8'd8);
        law_units = 8;
        compare_law("8 kick units a code, even odds", 32'd41, 8, 60);

        // Lose lock after 16 decisions at the ceiling once a bias is learned
        // A floor of 5 pins the gear at its ceiling, and alternating decisions keep the word inside.
        write_register(4'd3, 8'd5);
        dut.ctrl.learned_bias.learned = 1'b1;
        ceiling_decisions = 0;
        while (lol !== 1'b1 && ceiling_decisions < 40) begin
            @(posedge ref_clk);
            #3000 early = ~early;
            ceiling_decisions++;
        end
        $display("ceiling: lol after %0d decisions at the ceiling", ceiling_decisions);
        check("16 decisions at the ceiling after a learned bias raise lol",
              lol === 1'b1 && ceiling_decisions >= 16 && ceiling_decisions <= 18);
        clear_seen = 1'b0;
        repeat (4) begin
            @(posedge ref_clk);
            #2;
            if (tdc_clear)
                clear_seen = 1'b1;
        end
        check("lol stops tracking and restarts from the TDC step", track === 1'b0 && clear_seen);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "tracking entry bench failed");
        $finish;
    end

endmodule
