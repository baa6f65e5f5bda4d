// vertick control smoke bench
`timescale 1ps/1fs

module vertick_ctrl_tb;

    logic        ref_clk;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        early = 1'b0;
    logic        div_late = 1'b1;
    logic        window_early = 1'b0;
    logic        window_late = 1'b0;
    logic        ring_stopped = 1'b1;
    logic [5:0]  laps = '0;
    logic [7:0]  taps = '1;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = 4'd7;
    logic [7:0]  reg_wdata = '0;
    logic [7:0]  reg_rdata;
    logic [4:0]  kick_weight;

    logic        tdc_go, tdc_clear, go, acq, track, bias_pd, lock, lol, unreachable;
    logic [7:0]  coarse_group, coarse_entry;
    logic [7:0]  fine1;
    logic [47:0] fine2;
    logic [2:0]  m;

    int passed = 0;
    int failed = 0;

    vertick_ctrl dut (
        .ref_clk, .rst_n, .en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .early, .div_late,
        .window_early, .window_late, .ring_stopped,
        .laps, .taps, .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2,
        .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
    );

    `include "vertick_loop_model.svh"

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

    // Test every output bit for x or z by reduction, because Icarus 13 reports any concatenation over 32 bits as unknown
    // Each group stays under 32 bits, and a reduction over an x or z bit is x.
    function automatic bit outputs_known();
        outputs_known = (^{tdc_go, tdc_clear, go, acq, track, m, bias_pd, lock, lol, unreachable}) !== 1'bx
                        && (^{coarse_group, coarse_entry, fine1}) !== 1'bx
                        && (^fine2[23:0]) !== 1'bx && (^fine2[47:24]) !== 1'bx
                        && (^{kick_weight, reg_rdata}) !== 1'bx;
    endfunction

    // Write a register on the next rising reference edge, then rest the address on the status
    task automatic write_register(input logic [4:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        #1;
        reg_we = 1'b0;
        reg_addr = 4'd7;
    endtask

    function automatic int read_register(input logic [4:0] address);
        read_register = -1;
        case (address)
            4'd0: read_register = dut.regs.ratio;
            4'd6: read_register = int'($signed(dut.bias));
            5'd16: read_register = int'($signed(dut.regs.lock_point));
            5'd17: read_register = dut.regs.fine1_step;
            5'd18: read_register = dut.regs.lock_drift;
            default: ;
        endcase
    endfunction

    // Compare the ports with the coarse code register at every reference edge
    int decode_checks = 0;
    int decode_failures = 0;

    always @(ref_clk) begin
        #1;
        decode_checks++;
        if (coarse !== int'(dut.coarse_code)) begin
            decode_failures++;
            if (decode_failures <= 5)
                $display("coarse ports %b %b decode to %0d, coarse code %0d at %0.1f ns",
                         coarse_group, coarse_entry, coarse, dut.coarse_code, $realtime / 1000.0);
        end
    end

    // Watch m and go against the ring, and codes against the ring's edges
    int m_changes_running = 0;
    int code_changes_rising = 0;
    logic [2:0] m_seen = 3'd7;

    always @(m) begin
        if (active)
            m_changes_running++;
    end

    always @(coarse_group or coarse_entry or fine1 or fine2 or kick_weight) begin
        if (ref_clk === 1'b1 && $realtime > 0)
            code_changes_rising++;
    end

    // Count coarse or fine-1 changes while the ring runs, and HOLD cycles of the search
    int code_changes_running = 0;
    int hold_cycles = 0;

    always @(coarse_group or coarse_entry or fine1)
        if (active && rst_n && $realtime > 0)
            code_changes_running++;

    always @(posedge ref_clk)
        if (dut.sequencer.state == dut.sequencer.HOLD)
            hold_cycles++;

    // Worst phase error in tracking after a settling count
    int  tracked = 0;
    real worst_error = 0.0;

    always @(posedge div) begin
        if (track) begin
            tracked++;
            if (tracked > 30 && (phase_error > 0 ? phase_error : -phase_error) > worst_error)
                worst_error = phase_error > 0 ? phase_error : -phase_error;
        end
    end

    // Drive every coarse code onto the decoder and read it back from the ports
    logic [5:0] forced_code;

    task automatic sweep_coarse_codes();
        int wrong = 0;
        force dut.coarse_code = forced_code;
        for (int code = 0; code < 64; code++) begin
            forced_code = 6'(code);
            #1;
            if (coarse !== code || $countones(coarse_group) != 1 || $countones(coarse_entry) != 1)
                wrong++;
        end
        release dut.coarse_code;
        #1;
        $display("coarse decoder: %0d of 64 codes read back wrong", wrong);
        check("coarse ports one-hot and decoding to every code 0 to 63", wrong == 0);
    endtask

    // Reset the logic and the case settings
    task automatic reset_logic();
        rst_n = 1'b0;
        en = 1'b0;
        tracked = 0;
        worst_error = 0.0;
        #1;
        check("outputs known in reset", outputs_known());
        repeat (3) @(posedge ref_clk);
        check("bias powered down and ring disarmed in reset", bias_pd === 1'b1 && go === 1'b0);
        #1000 rst_n = 1'b1;
        decode_checks = 0;
        decode_failures = 0;
        code_changes_rising = 0;
        m_changes_running = 0;
        code_changes_running = 0;
        hold_cycles = 0;
        @(posedge ref_clk);
    endtask

    // Cycles from a rising edge until lock, or the limit
    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge ref_clk);
            #1;
            cycles++;
        end
    endtask

    // Wait up to limit cycles for unreachable, counting TDC clears on the way
    task automatic wait_unreachable(input int limit, output int cycles, output int clears);
        clears = 0;
        for (cycles = 0; cycles < limit && !unreachable; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (tdc_clear)
                clears++;
        end
    endtask

    // One run from enable to tracking, then on to the first lock
    task automatic run_case(input string name, input real fixed, input int lock_limit, output int preset,
                            output int final_coarse);
        int cycles, trials, clears, starts, lock_cycles;
        real search_error;
        bit ordered;
        fixed_half = fixed;
        reset_logic();
        #1000 en = 1'b1;
        $display("%s: enable at %0.1f ns, fixed half period %0.1f ps", name, $realtime / 1000.0, fixed);

        cycles = 0;
        trials = 0;
        clears = 0;
        starts = 0;
        ordered = 1'b1;
        while (!track && cycles < 100) begin
            @(posedge ref_clk);
            #1;
            cycles++;
            if (tdc_clear)
                clears++;
            if (tdc_go && clears == 0)
                ordered = 1'b0;
            if (tdc_go)
                starts++;
            if (go && acq && trials == 0 && active)
                ordered = 1'b0;
            if (dut.sequencer.state == dut.sequencer.TRIAL)
                trials++;
            if (dut.load_preset)
                preset = dut.preset;
            if (cycles == 2 && bias_pd !== 1'b0)
                ordered = 1'b0;
        end
        $display("%s: tracking after %0d cycles, %0d trials, preset %0d, coarse %0d, fine-1 %0d, fine-2 %0d",
                 name, cycles, trials, preset, coarse, dut.search_fine1_count, dut.search_fine2_count);
        check({name, ": clear, one TDC run, then a search from a stopped ring"},
              clears == 1 && starts == 1 && ordered);
        check({name, ": fourteen aligned trials"}, trials == 14);

        // Compare M periods at the search's codes with the reference period
        // A detector offset shifts the search by itself, so it is taken out.
        // The search's own result is the one before the bias correction.
        search_error = 8.0 * 2.0 * (fixed_half + coarse * COARSE_STEP + dut.found_fine1 * FINE1_STEP
                                    + dut.found_fine2 * FINE2_STEP) - 2.0 * REF_HALF - detector_offset;
        $display("%s: M periods at the search's codes differ from the reference period by %0.1f ps", name,
                 search_error);
        check({name, ": search ends within two fine-2 steps of M periods, with fine-2 inside 8 to 40"},
              (search_error > 0 ? search_error : -search_error) <= 2.0 * 2.0 * FINE2_STEP * 8.0
              && dut.found_fine2 >= 8 && dut.found_fine2 <= 40);
        check({name, ": the search's codes are its own result plus the bias over M, with no borrow"},
              dut.search_fine1_count == dut.found_fine1
              && int'(dut.search_fine2_count) == int'(dut.found_fine2) + int'(dut.correction));
        check({name, ": tracking within 40 cycles of the bias wait's end"}, cycles - dut.BIAS_WAIT <= 40);

        wait_lock(lock_limit, lock_cycles);
        @(posedge ref_clk);
        #1;
        $display("%s: lock %0d cycles after tracking began, gear level %0d, learned bias %0d", name,
                 lock_cycles, dut.gear_level, read_register(4'd6));
        check({name, $sformatf(": first lock within %0d cycles of tracking, with the bias learned", lock_limit)},
              lock === 1'b1 && lol === 1'b0 && dut.learned === 1'b1);

        repeat (40) @(posedge ref_clk);
        #(2 * START_LATENCY);
        $display("%s: phase error %0.1f ps, worst after 30 tracking cycles %0.1f ps, coarse %0d, word %0d",
                 name, phase_error, worst_error, coarse, dut.gear_word);
        check({name, ": phase error under 100 ps in tracking, lock held"},
              tracked > 50 && worst_error < 100.0 && lock === 1'b1);
        check({name, ": outputs known in tracking"}, outputs_known());
        check({name, ": coarse ports decode to the coarse code at every reference edge"},
              decode_checks > 100 && decode_failures == 0);
        check({name, ": codes change only while the reference is low"}, code_changes_rising == 0);
        final_coarse = coarse;
    endtask

    // Write M in lock and follow the relock
    task automatic relock_case(input string name, input int ratio);
        int cycles, clears, presets, go_while_running, lock_cycle, stopped_cycle;
        bit  stopped, unlocked;
        unlocked = 1'b0;
        clears = 0;
        presets = 0;
        go_while_running = 0;
        lock_cycle = -1;
        stopped_cycle = -1;
        stopped = 1'b0;
        tracked = 0;
        worst_error = 0.0;
        m_changes_running = 0;
        code_changes_rising = 0;
        write_register(4'd0, 8'(ratio));
        $display("%s: M written to %0d at %0.1f ns", name, ratio, $realtime / 1000.0);

        // Count cycles from the edge that took the write
        for (cycles = 1; cycles <= 60; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (!lock)
                unlocked = 1'b1;
            if (!stopped && go)
                go_while_running++;
            if (!stopped && !active && acq && cycles > 1) begin
                stopped = 1'b1;
                stopped_cycle = cycles;
            end
            if (tdc_clear || tdc_go)
                clears++;
            if (dut.load_preset)
                presets++;
            if (lock && unlocked && lock_cycle < 0)
                lock_cycle = cycles;
            if (lock_cycle > 0 && (phase_error > 0 ? phase_error : -phase_error) > worst_error)
                worst_error = phase_error > 0 ? phase_error : -phase_error;
        end
        #(2 * START_LATENCY);
        $display("%s: ring stopped by cycle %0d, %0d presets, %0d TDC pulses, lock at cycle %0d, worst error %0.1f ps, m %0d",
                 name, stopped_cycle, presets, clears, lock_cycle, worst_error, m);
        check({name, ": ring stopped with go low and acq high before anything else"},
              stopped && go_while_running == 0);
        check({name, ": m set to the new M while the ring is stopped"},
              m == 3'(ratio - 1) && m_changes_running == 0);
        check({name, ": stored N reused, no TDC step, one preset"}, clears == 0 && presets == 1);
        check({name, ": lock high by cycle 40 of the relock"}, lock_cycle > 0 && lock_cycle <= 40);
        check({name, ": phase error under 100 ps from the lock on, and lock held"},
              unlocked && worst_error < 100.0 && lock === 1'b1);
        check({name, ": codes change only while the reference is low"}, code_changes_rising == 0);
    endtask

    // Count one cycle of a carry case: the run out of tracking, its longest, TDC steps and lol
    task automatic watch_carry(inout int out_of_tracking, inout int longest_out, inout int clears,
                               inout int lol_seen);
        if (!track)
            out_of_tracking++;
        else
            out_of_tracking = 0;
        if (out_of_tracking > longest_out)
            longest_out = out_of_tracking;
        if (tdc_clear)
            clears++;
        if (lol)
            lol_seen++;
    endtask

    // Ramp the ring faster in lock until fine-1 carries, then let the step be learned
    // The loop model's fine-1 step is 8 / 0.3 = 26.7 fine-2 codes, against the register's estimate.
    task automatic carry_ramp_case();
        int cycles, out_of_tracking, longest_out, clears, lol_seen, fine1_before, coarse_before;
        int lock_cycles, step;
        fine1_before = dut.fine1_count;
        coarse_before = coarse;
        out_of_tracking = 0;
        longest_out = 0;
        clears = 0;
        lol_seen = 0;
        code_changes_running = 0;
        $display("fine-1 carry: ramp from fine-1 %0d, word %0d, fine-1 step %0d", fine1_before,
                 dut.gear_word, dut.carry_fine1_step);
        for (cycles = 0; cycles < 1500 && dut.fine1_count == fine1_before; cycles++) begin
            watch_carry(out_of_tracking, longest_out, clears, lol_seen);
            @(posedge ref_clk);
            fixed_half -= 0.01;
            #1;
        end
        for (int n = 0; n < 10; n++) begin
            watch_carry(out_of_tracking, longest_out, clears, lol_seen);
            @(posedge ref_clk);
            #1;
        end
        $display("fine-1 carry after %0d cycles: fine-1 %0d, coarse %0d, word %0d, %0d cycles out of tracking",
                 cycles, dut.fine1_count, coarse, dut.gear_word, longest_out);
        check("fine-1 carry: fine-1 moves up by one with the coarse code kept",
              dut.fine1_count == fine1_before + 1 && coarse == coarse_before);
        check("fine-1 carry: at most four cycles out of tracking, no TDC step, no lol",
              longest_out >= 1 && longest_out <= 4 && clears == 0 && lol_seen == 0);
        check("fine-1 carry: no code changes while the ring runs", code_changes_running == 0);
        for (cycles = 0; cycles < 200 && !dut.carry.step_known; cycles++)
            @(posedge ref_clk);
        wait_lock(100, lock_cycles);
        step = dut.carry_fine1_step;
        $display("fine-1 carry: step learned as %0d fine-2 codes, lock %b", step, lock);
        check("fine-1 carry: step learned within 4 codes of 26.7, and lock returns",
              dut.carry.step_known && step >= 23 && step <= 30 && lock === 1'b1 && lol === 1'b0);
    endtask

    // Ramp the ring slower from fine-1 0 until the coarse code carries
    // The registers take the loop model's fine-1 step of 26.7 codes and coarse step of 166.7 codes,
    // so the carry moves fine-1 by six and the word by five codes.
    task automatic coarse_carry_case();
        int cycles, out_of_tracking, longest_out, clears, lol_seen, fine1_before, coarse_before;
        int lock_cycles, preset, final_coarse;
        run_case("coarse boundary DCO", 645.0, 60, preset, final_coarse);
        write_register(5'd17, 8'd27);
        write_register(5'd8, 8'd167);
        fine1_before = dut.fine1_count;
        coarse_before = coarse;
        out_of_tracking = 0;
        longest_out = 0;
        clears = 0;
        lol_seen = 0;
        code_changes_running = 0;
        $display("coarse carry: ramp from coarse %0d, fine-1 %0d, word %0d, coarse step %0d", coarse_before,
                 fine1_before, dut.gear_word, dut.coarse_step);
        for (cycles = 0; cycles < 1500 && coarse == coarse_before; cycles++) begin
            watch_carry(out_of_tracking, longest_out, clears, lol_seen);
            @(posedge ref_clk);
            fixed_half += 0.01;
            #1;
        end
        for (int n = 0; n < 10; n++) begin
            watch_carry(out_of_tracking, longest_out, clears, lol_seen);
            @(posedge ref_clk);
            #1;
        end
        $display("coarse carry after %0d cycles: coarse %0d, fine-1 %0d, word %0d, %0d cycles out of tracking",
                 cycles, coarse, dut.fine1_count, dut.gear_word, longest_out);
        check("coarse carry: the search left fine-1 at 0, and the coarse code moves down by one with fine-1 up by six",
              fine1_before == 0 && coarse == coarse_before - 1 && dut.fine1_count == 6);
        check("coarse carry: at most four cycles out of tracking, no TDC step, no lol",
              longest_out >= 1 && longest_out <= 4 && clears == 0 && lol_seen == 0);
        check("coarse carry: no code changes while the ring runs", code_changes_running == 0);
        for (cycles = 0; cycles < 200 && !dut.carry.coarse_known; cycles++)
            @(posedge ref_clk);
        wait_lock(100, lock_cycles);
        $display("coarse carry: coarse step learned as %0d fine-2 codes, lock %b", dut.coarse_step, lock);
        check("coarse carry: coarse step learned within 8 codes of 166.7, and lock returns",
              dut.carry.coarse_known && dut.coarse_step >= 159 && dut.coarse_step <= 175 && lock === 1'b1
              && lol === 1'b0);
        fixed_half = 600.0;
    endtask

    // Step the ring's phase in lock and follow lock, lol and the gear
    // Lock must be low by the second falling edge after div first lands 100 ps or more from the
    // lock point, and the gear pulls the phase back without a restart.
    task automatic phase_step_case(input string name, input real step);
        int cycles, high_after, clears, relock_cycle;
        bit beyond, dropped;
        real error;
        beyond = 1'b0;
        dropped = 1'b0;
        high_after = 0;
        clears = 0;
        relock_cycle = -1;
        @(negedge ref_clk);
        #1;
        check({name, ": locked before the step"}, lock === 1'b1 && lol === 1'b0);
        phase_step = step;
        $display("%s: ring phase stepped by %0.1f ps at %0.1f ns", name, step, $realtime / 1000.0);
        for (cycles = 1; cycles <= 200; cycles++) begin
            @(negedge ref_clk);
            #1;
            error = phase_error - detector_offset;
            if ((error > 0 ? error : -error) >= 100.0)
                beyond = 1'b1;
            if (beyond && lock && !dropped)
                high_after++;
            if (beyond && !lock)
                dropped = 1'b1;
            if (tdc_clear)
                clears++;
            if (cycles <= 6)
                $display("%s: cycle %0d, phase error %0.1f ps, window %b%b, lock %b, lol %b, gear level %0d", name,
                         cycles, error, window_early, window_late, lock, lol, dut.gear_level);
            if (dropped && lock && relock_cycle < 0)
                relock_cycle = cycles;
        end
        $display("%s: lock high on %0d falling edges after the error passed 100 ps, lock again at cycle %0d, %0d TDC clears",
                 name, high_after, relock_cycle, clears);
        check({name, ": the phase error passes 100 ps and lock is low within two cycles, with lol high"},
              beyond && high_after <= 2);
        check({name, ": the gear pulls the phase back without a restart, and lock returns"},
              clears == 0 && track === 1'b1 && relock_cycle > 0 && lock === 1'b1 && lol === 1'b0);
    endtask

    // Cases
    initial begin
        int preset, nominal, fast, slow, cycles, clears, state, lock_cycles, expected;
        int bias, search_count, start;

        $display("vertick_ctrl smoke bench at M = 8");
        sweep_coarse_codes();

        // Reset values
        reset_logic();
        check("reset values: M 8, K 12, G 6, floor 1, ceiling 4, kick 31, 4 kick units a code, window 16",
              dut.regs.ratio == 8 && dut.regs.k_offset == 12 && dut.regs.g_quarter == 6
              && dut.regs.gear_floor == 1 && dut.regs.gear_ceiling == 4 && dut.regs.kick_per_code == 4
              && dut.regs.kick_ceiling == 31 && dut.regs.lock_window == 16 && m == 3'd7
              && reg_rdata == 8'd0);

        check("reset values: lock point 0 fine-2 period steps, fine-1 step 20 fine-2 codes, lock drift 4 codes",
              read_register(5'd16) == 0 && read_register(5'd17) == 20 && read_register(5'd18) == 4);

        run_case("nominal DCO", 600.0, 60, preset, nominal);
        check("nominal DCO: search ends near code 13", nominal >= 12 && nominal <= 14);

        // Relock to another M and back
        relock_case("relock 8 to 6", 6);
        relock_case("relock 6 to 4", 4);
        relock_case("relock 4 to 8", 8);

        // Refuse a write of M outside 4 to 8
        state = dut.state_code;
        write_register(4'd0, 8'd9);
        repeat (3) @(posedge ref_clk);
        #1;
        $display("refused write: status %b, M %0d", reg_rdata, read_register(4'd0));
        check("a write of M = 9 is refused with the error bit, without a relock",
              reg_rdata[4] === 1'b1 && read_register(4'd0) == 8 && dut.state_code == state
              && lock === 1'b1);
        write_register(4'd0, 8'd3);
        #1;
        check("a write of M = 3 is refused too", reg_rdata[4] === 1'b1 && read_register(4'd0) == 8);
        write_register(4'd7, 8'h10);
        #1;
        check("a write of 1 to status bit 4 clears the error bit", reg_rdata[4] === 1'b0 && lock === 1'b1);
        write_register(4'd4, 8'd6);
        #1;
        check("a ceiling of 6 is refused", reg_rdata[4] === 1'b1 && dut.regs.gear_ceiling == 4);
        write_register(4'd7, 8'h10);
        write_register(4'd1, 8'd64);
        #1;
        check("a K of 64 is refused", reg_rdata[4] === 1'b1 && dut.regs.k_offset == 12);
        write_register(4'd7, 8'h10);
        #1;
        check("the error bit clears again", reg_rdata[4] === 1'b0 && lock === 1'b1);

        // Drop lock on a phase step either way, and let the gear take it back
        phase_step_case("phase step +150 ps", 150.0);
        phase_step_case("phase step -150 ps", -150.0);

        // Keep lock on a slow frequency drift that the gear follows inside the window
        // The fixed half period grows by 0.01 ps a cycle, a fine-2 code every 30 cycles, so the word
        // moves 13 codes over the drift but less than the drift register's 4 codes in any lock window.
        begin
            int outside, high_cycles;
            real start_half;
            outside = 0;
            clears = 0;
            high_cycles = 0;
            wait_lock(100, lock_cycles);
            check("frequency drift: locked before the drift", lock === 1'b1);
            start_half = fixed_half;
            for (cycles = 0; cycles < 400; cycles++) begin
                @(posedge ref_clk);
                fixed_half += 0.01;
                @(negedge ref_clk);
                #1;
                if (window_early || window_late)
                    outside++;
                if (tdc_clear)
                    clears++;
                if (lock)
                    high_cycles++;
            end
            $display("frequency drift: %0.2f ps on the fixed half period, lock high in %0d of %0d cycles, %0d window samples outside",
                     fixed_half - start_half, high_cycles, cycles, outside);
            check("frequency drift: lock held through a drift of 13 codes with the window held and no restart",
                  high_cycles == cycles && lol === 1'b0 && outside == 0 && clears == 0 && track === 1'b1);
        end

        // Drop lock on a frequency step that moves the word by five codes within a lock window
        // 1.5 ps on the fixed half period is five fine-2 codes, 24 ps a reference cycle at M = 8.
        begin
            int drop_cycle, drift, worst_drift;
            clears = 0;
            drop_cycle = -1;
            worst_drift = 0;
            wait_lock(100, lock_cycles);
            check("frequency step: locked before the step", lock === 1'b1);
            @(posedge ref_clk);
            fixed_half += 1.5;
            for (cycles = 1; cycles <= 40 && drop_cycle < 0; cycles++) begin
                #1;
                drift = int'(dut.lock_detect.drift);
                if (drift > worst_drift)
                    worst_drift = drift;
                @(negedge ref_clk);
                #1;
                if (tdc_clear)
                    clears++;
                if (!lock)
                    drop_cycle = cycles;
                @(posedge ref_clk);
            end
            $display("frequency step: lock fell after %0d cycles, drift up to %0d/32 codes", drop_cycle, worst_drift);
            check("frequency step: lock falls within a lock window, with lol high and no restart",
                  drop_cycle > 0 && drop_cycle <= 16 && lol === 1'b1 && clears == 0 && track === 1'b1);
            wait_lock(200, lock_cycles);
            check("frequency step: lock returns without a restart", lock === 1'b1 && clears == 0 && track === 1'b1);
        end

        // Drop lock on 16 equal decisions two levels above the floor, with the window and div check held
        // The drift limit goes to 63 codes for the case, so only the run can drop lock.
        begin
            int decisions, level_seen, high_run;
            clears = 0;
            write_register(5'd18, 8'd63);
            wait_lock(100, lock_cycles);
            check("long run: locked before the run", lock === 1'b1);
            @(posedge ref_clk);
            #(RETIME_DELAY + 100.0);
            force early = 1'b1;
            force window_early = 1'b0;
            force window_late = 1'b0;
            force div_late = 1'b1;
            for (decisions = 0; decisions < 40 && lock; decisions++) begin
                @(posedge ref_clk);
                #1;
                level_seen = dut.gear_level_next;
                high_run = int'(dut.lock_detect.run_high);
                @(negedge ref_clk);
                #1;
                if (tdc_clear)
                    clears++;
            end
            release early;
            release window_early;
            release window_late;
            release div_late;
            $display("long run: lock fell on decision %0d of the run, gear level %0d, %0d decisions before it at floor + 2 or above",
                     decisions, level_seen, high_run);
            check("long run: lock falls on the 16th early decision at floor + 2 or above, with lol high and no restart",
                  lock === 1'b0 && lol === 1'b1 && high_run == 15 && level_seen >= 2 && clears == 0 && track === 1'b1);
            write_register(5'd18, 8'd4);
            wait_lock(200, lock_cycles);
            check("long run: lock returns", lock === 1'b1 && lol === 1'b0);
        end

        // Lose lock when div reads low after the edge, then restart from the TDC step
        force div_late = 1'b0;
        clears = 0;
        for (cycles = 0; cycles < 4; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (tdc_clear)
                clears++;
        end
        check("div low after the edge in tracking raises lol and drops lock",
              lol === 1'b1 && lock === 1'b0 && reg_rdata[1:0] == 2'b10);
        release div_late;
        for (cycles = 0; cycles < 10; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (tdc_clear)
                clears++;
        end
        check("after lol the sequencer restarts from the TDC step", clears == 1);
        wait_lock(80, lock_cycles);
        check("lock returns after the restart and clears lol", lock === 1'b1 && lol === 1'b0);

        // Lose lock when the word is pushed past the end of fine-2 where no carry can be made
        // Forcing the carry's request low stands for fine-1 and the coarse code both at their ends.
        @(negedge ref_clk);
        #1;
        force dut.carry_request = 1'b0;
        dut.gear.integral = 12'(47 * 32 + 31);
        force early = 1'b1;
        clears = 0;
        for (cycles = 0; cycles < 6; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (tdc_clear)
                clears++;
        end
        release early;
        release dut.carry_request;
        $display("fine-2 end: lol %b, lock %b, %0d TDC clears", lol, lock, clears);
        check("a word pushed past the last fine-2 load raises lol and restarts from the TDC step",
              lol === 1'b1 && lock === 1'b0 && clears == 1);
        wait_lock(100, lock_cycles);
        check("lock returns after the fine-2 end", lock === 1'b1 && lol === 1'b0);

        carry_ramp_case();
        coarse_carry_case();

        run_case("fast DCO", 450.0, 60, preset, fast);
        check("fast DCO: coarse code moves up from the preset", fast > preset);
        check("fast DCO: coarse code above the nominal one", fast > nominal);

        run_case("slow DCO", 750.0, 60, preset, slow);
        check("slow DCO: coarse code moves down from the preset", slow < preset);

        // Reference duty cycles at the ends of the allowed range
        ref_duty = 0.4;
        run_case("40% reference duty", 600.0, 60, preset, nominal);
        ref_duty = 0.6;
        run_case("60% reference duty", 600.0, 60, preset, nominal);
        ref_duty = 0.5;

        // Learn the search's bias at the first lock and apply it at the relock
        detector_offset = -20.0;
        // The search's bias leaves a frequency error of about 4 fine-2 codes, which the gear at its floor
        // takes longer to remove, so the first lock gets 200 cycles.
        run_case("detector offset -20 ps", 600.0, 200, preset, nominal);
        bias = read_register(4'd6);
        write_register(4'd0, 8'd5);
        while (!dut.load_gear)
            @(posedge ref_clk);
        @(negedge ref_clk);
        #1;
        search_count = dut.found_fine2;
        start = dut.search_fine2_count;
        $display("detector offset -20 ps: learned bias %0d, relock to M = 5 starts the gear at %0d from the search's %0d",
                 bias, start, search_count);
        check("detector offset -20 ps: a positive bias is learned, since an early sample ends the search fast", bias > 0);
        check("detector offset -20 ps: the relock starts the gear at the search's result plus the bias over M",
              start - search_count == (bias + 2) / 5 || start - search_count == bias / 5);
        wait_lock(60, lock_cycles);
        for (cycles = 0; cycles < 80 && !dut.lock_detect.settled; cycles++)
            @(posedge ref_clk);
        @(posedge ref_clk);
        #1;
        $display("detector offset -20 ps: bias learned again when the floor test passes %0d cycles after the relock's lock: %0d",
                 cycles, read_register(4'd6));
        check("detector offset -20 ps: lock after the relock", lock === 1'b1);
        check("detector offset -20 ps: the relock learns the whole bias again, not the residual",
              dut.lock_detect.settled && read_register(4'd6) >= bias / 2);
        detector_offset = 0.0;

        // Start the bias from the lock point register at enable, and borrow from fine-1 at M = 4
        // A lock point of 127 steps gives a bias of -127, a correction of -32 codes at M = 4 and a trial
        // point of 12 + 16 + 3, the last for the room that a downward correction leaves. A fixed half
        // period of 600.55 ps puts the target half a code above the trial point, so the correction takes
        // fine-2 below zero. The detector's noise is off, so the search's own result does not depend on
        // the seed.
        detector_noise = 0.0;
        reset_logic();
        write_register(5'd0, 8'd4);
        write_register(5'd16, 8'd127);
        fixed_half = 600.55;
        #1000 en = 1'b1;
        for (cycles = 0; cycles < 60 && !dut.load_preset; cycles++)
            @(posedge ref_clk);
        @(negedge ref_clk);
        #1;
        $display("lock point 127 at M = 4: bias %0d, correction %0d, trial shift %0d, fine-2 trial %0d at the preset",
                 read_register(4'd6), dut.correction, dut.trial_shift, dut.search_fine2_count);
        check("lock point 127: the bias starts at -127, and the trials run at fine-2 12 + 16 + 3",
              read_register(4'd6) == -127 && dut.correction == -32 && dut.trial_shift == -16
              && dut.search_fine2_count == 31 && dut.learned === 1'b0);
        while (dut.load_gear !== 1'b1) begin
            @(posedge ref_clk);
            #1;
        end
        $display("lock point 127 at M = 4: search's own fine-1 %0d fine-2 %0d, corrected fine-1 %0d fine-2 %0d",
                 dut.found_fine1, dut.found_fine2, dut.search_fine1_count, dut.search_fine2_count);
        check("lock point 127: fine-2 plus the correction falls below zero, so fine-1 lends one step of 20 codes",
              int'(dut.found_fine2) - 32 < 0 && dut.found_fine1 > 0
              && dut.search_fine1_count == dut.found_fine1 - 1
              && int'(dut.search_fine2_count) == int'(dut.found_fine2) - 32 + 20);
        @(negedge ref_clk);
        #1;
        $display("lock point 127 at M = 4: gear word %0d and %0d/32 after its load, kick mean %0d/32, track %b",
                 dut.gear.integral >> 5, dut.gear.integral % 32, dut.gear.mean_entry, track);
        check("lock point 127: the gear starts from the corrected fine-2 code less the ceiling's kick mean",
              int'(dut.gear.integral) == 32 * int'(dut.search_fine2_count) - int'(dut.gear.mean_entry));
        fixed_half = 600.0;
        detector_noise = 2.0;

        // Estimate the bias where the first spell from enable gives up, and lock on the next search
        // An offset of +60 ps is 100 fine-2 period steps of this loop, 12.5 codes at M = 8, and the
        // first search starts from register 16 at 0. Its word runs into fine-2's end or stays at the
        // ceiling, which restarts the sequence. The restart must take the bias from the word.
        detector_offset = 60.0;
        reset_logic();
        #1000 en = 1'b1;
        for (cycles = 0; cycles < 300 && !(dut.gave_up && !dut.carried && !dut.learned); cycles++) begin
            @(negedge ref_clk);
            #1;
        end
        expected = 8 * (int'(dut.tracked) + 32 * ((int'(dut.search_fine1_count) - int'(dut.found_fine1))
                                                  * int'(dut.fine1_step) - int'(dut.found_fine2)));
        expected = expected >= 0 ? (expected + 16) / 32 : -((-expected + 15) / 32);
        expected = expected > 127 ? 127 : expected < -128 ? -128 : expected;
        @(negedge ref_clk);
        #1;
        $display("detector offset +60 ps: the first spell gave up after %0d falling edges, word %0d/32 against the search's %0d, bias %0d (expected %0d)",
                 cycles, dut.tracked, dut.found_fine2, read_register(4'd6), expected);
        check("detector offset +60 ps: the first spell gives up and the bias takes the word's estimate, not a learning",
              cycles < 300 && read_register(4'd6) == expected && expected < 0 && dut.learned === 1'b0);
        clears = 0;
        for (cycles = 0; cycles < 300 && !lock && !unreachable; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (tdc_clear)
                clears++;
        end
        $display("detector offset +60 ps: lock %0d cycles after the estimate, %0d TDC clears, unreachable %b, learned bias %0d",
                 cycles, clears, unreachable, read_register(4'd6));
        check("detector offset +60 ps: lock after one restart, with the bias learned and unreachable low",
              lock === 1'b1 && unreachable === 1'b0 && clears == 1 && dut.learned === 1'b1);
        detector_offset = 0.0;

        // Raise unreachable after a TDC retry when the TDC ring completes too few laps
        tdc_cell = 1000.0;
        reset_logic();
        #1000 en = 1'b1;
        clears = 0;
        for (cycles = 0; cycles < 60; cycles++) begin
            @(posedge ref_clk);
            #1;
            if (tdc_clear)
                clears++;
        end
        $display("too few laps: %0d TDC steps, unreachable %b, go %b, acq %b, ring %b",
                 clears, unreachable, go, acq, active);
        check("too few laps: one TDC retry, then unreachable with the ring stopped and lock low",
              clears == 2 && unreachable === 1'b1 && go === 1'b0 && acq === 1'b1 && active === 1'b0
              && lock === 1'b0 && reg_rdata[2] === 1'b1);
        tdc_cell = 50.0;

        // Raise unreachable when the search points past code 0 twice while it is there, with 8 periods at code 0 about 22 ns
        // Slow the TDC cells as a slow corner does, which brings the preset to 4 and code 0 into the window
        fixed_half = 1350.0;
        tdc_cell = 75.0;
        reset_logic();
        #1000 en = 1'b1;
        wait_unreachable(80, cycles, clears);
        repeat (3) @(posedge ref_clk);
        #1;
        $display("DCO too slow: unreachable %b after %0d cycles, coarse %0d, ring %b", unreachable,
                 cycles, coarse, active);
        check("DCO too slow at code 0: unreachable, ring stopped, lock low",
              unreachable === 1'b1 && coarse == 0 && go === 1'b0 && active === 1'b0 && lock === 1'b0
              && track === 1'b0);
        check("DCO too slow: no code changes while the ring runs", code_changes_running == 0);
        fixed_half = 600.0;
        tdc_cell = 50.0;

        // Raise unreachable when the ring is too slow at the search window's bottom with the fine codes at zero
        // With 50 ps TDC cells the preset is 13, so the window's bottom is code 1 and code 0 is never tried.
        fixed_half = 1300.0;
        reset_logic();
        #1000 en = 1'b1;
        wait_unreachable(80, cycles, clears);
        repeat (3) @(posedge ref_clk);
        #1;
        $display("DCO too slow at the window's bottom: unreachable %b after %0d cycles, coarse %0d, fine-1 %0d, ring %b",
                 unreachable, cycles, coarse, dut.search_fine1_count, active);
        check("DCO too slow at the window's bottom, code 1: unreachable, ring stopped, lock low",
              unreachable === 1'b1 && coarse == 1 && go === 1'b0 && active === 1'b0 && lock === 1'b0
              && track === 1'b0);
        fixed_half = 600.0;

        // Hold the search's decisions while a trial over 10 ns slow still runs, with the nominal TDC
        // The preset then leaves code 0 below the search's window, so the trials run slow down to the
        // window's bottom, where unreachable rises.
        fixed_half = 1350.0;
        reset_logic();
        #1000 en = 1'b1;
        wait_unreachable(400, cycles, clears);
        repeat (3) @(posedge ref_clk);
        #1;
        $display("DCO too slow, nominal TDC: unreachable %b after %0d cycles, %0d TDC steps, coarse %0d, fine-1 %0d, ring %b",
                 unreachable, cycles, clears, coarse, dut.fine1_count, active);
        check("DCO too slow, nominal TDC: unreachable, ring stopped, lock low",
              unreachable === 1'b1 && go === 1'b0 && active === 1'b0 && lock === 1'b0 && reg_rdata[2] === 1'b1);
        $display("DCO too slow, nominal TDC: %0d HOLD cycles, %0d coarse or fine-1 changes while the ring ran",
                 hold_cycles, code_changes_running);
        check("DCO too slow, nominal TDC: trials over 10 ns slow hold their decisions, and no code changes while the ring runs",
              hold_cycles > 0 && code_changes_running == 0);
        fixed_half = 600.0;

        // Raise unreachable on the third loss of lock without a lock between
        // div held low after the edge restarts every tracking spell from the TDC step.
        reset_logic();
        #1000 en = 1'b1;
        wait_lock(200, lock_cycles);
        force div_late = 1'b0;
        wait_unreachable(400, cycles, clears);
        release div_late;
        repeat (3) @(posedge ref_clk);
        #1;
        $display("div held low: unreachable %b after %0d cycles, %0d TDC steps, ring %b", unreachable, cycles, clears,
                 active);
        check("div held low: two restarts, then unreachable on the loss of lock that follows them without a lock, ring stopped",
              unreachable === 1'b1 && clears == 2 && go === 1'b0 && active === 1'b0 && lock === 1'b0);
        fixed_half = 600.0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "smoke bench failed");
        $finish;
    end

endmodule
