// vertick control smoke bench
`timescale 1ps/1fs

module vertick_ctrl_tb;

    // Reference and loop figures in picoseconds
    localparam real REF_HALF      = 10000.0;
    localparam real COARSE_STEP   = 50.0;
    localparam real FINE1_STEP    = 8.0;
    localparam real FINE2_STEP    = 0.3;
    localparam real TDC_CELL      = 50.0;
    localparam real START_LATENCY = 150.0;
    localparam real RETIME_DELAY  = 3000.0;
    localparam int  G_QUARTER     = 4;
    localparam int  K_OFFSET      = 12;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        early = 1'b0;
    logic [5:0]  laps = '0;
    logic [7:0]  taps = '1;
    logic [3:0]  m_ratio = 4'd8;
    logic [5:0]  k_offset = 6'(K_OFFSET);
    logic [5:0]  g_quarter = 6'(G_QUARTER);

    logic        tdc_go, tdc_clear, go, acq, track, bias_pd, lock, lol, unreachable;
    logic [7:0]  coarse_group, coarse_entry;
    logic [7:0]  fine1;
    logic [47:0] fine2;
    logic [2:0]  m;

    int passed = 0;
    int failed = 0;

    vertick_ctrl dut (
        .ref_clk, .rst_n, .en, .early, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
        .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2, .go, .acq, .track, .m, .bias_pd,
        .lock, .lol, .unreachable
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

    // Test every output bit for x or z by reduction, because Icarus 13 reports any concatenation over 32 bits as unknown
    function automatic bit outputs_known();
        outputs_known = (^{tdc_go, tdc_clear, coarse_group, coarse_entry, fine1, fine2, go, acq,
                          track, m, bias_pd, lock, lol, unreachable}) !== 1'bx;
    endfunction

    function automatic int ones(input logic [63:0] word);
        ones = 0;
        for (int i = 0; i < 64; i++)
            ones += word[i];
    endfunction

    // Position of the one high bit, or -1 unless exactly one bit is high
    function automatic int one_hot_index(input logic [7:0] select);
        one_hot_index = -1;
        if ($countones(select) == 1 && ^select !== 1'bx)
            for (int i = 0; i < 8; i++)
                if (select[i])
                    one_hot_index = i;
    endfunction

    // Coarse code as the DCO reads it from the two one-hot ports
    int coarse;

    always_comb begin
        int group, entry;
        group = one_hot_index(coarse_group);
        entry = one_hot_index(coarse_entry);
        coarse = (group < 0 || entry < 0) ? -1 : 8 * group + entry;
    end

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

    // DCO model
    real  fixed_half = 600.0;
    logic latch = 1'b0;
    logic active = 1'b0;
    logic clk_dco = 1'b1;
    logic kick;
    logic [2:0] count = '0;
    logic div, tc;
    event start_ring;

    function automatic real half_period();
        half_period = fixed_half + coarse * COARSE_STEP + ones({56'd0, fine1}) * FINE1_STEP
                    + (ones({16'd0, fine2}) + kick) * FINE2_STEP;
    endfunction

    // Arm the start latch on a reference edge while go is high
    always @(posedge ref_clk)
        if (go && !latch && !active) begin
            latch = 1'b1;
            -> start_ring;
        end

    // Run the ring until the latch clears on a falling edge in the last count
    initial forever begin
        @(start_ring);
        active = 1'b1;
        #(START_LATENCY);
        do begin
            #(half_period()) clk_dco = 1'b0;
            if (acq && tc)
                latch = 1'b0;
            #(half_period()) clk_dco = 1'b1;
        end while (latch);
        #1 active = 1'b0;
    end

    // Divider model: wraps on the M-th rising edge and rests in the wrap state
    always @(posedge clk_dco or negedge active)
        if (!active)
            count <= '0;
        else
            count <= (count == m) ? 3'd0 : count + 3'd1;

    assign div = count <= (m >> 1);
    assign tc  = count == m;

    // Detector model: sample div through the twin start path, then retime
    logic sample = 1'b0;

    always @(posedge ref_clk) begin
        #(START_LATENCY);
        sample = div;
    end

    always @(posedge ref_clk) begin
        #(RETIME_DELAY);
        early = sample;
    end

    assign kick = sample && track;

    // TDC model: one reference period in cells, with the gate delay in each lap
    real tdc_start;
    bit  tdc_running = 1'b0;

    always @(posedge ref_clk) begin
        if (tdc_clear)
            laps = '0;
        if (tdc_running) begin
            real cells, lap, rest;
            int  position;
            tdc_running = 1'b0;
            cells = ($realtime - tdc_start) / TDC_CELL;
            lap = 16.0 + G_QUARTER / 4.0;
            laps = 6'($rtoi(cells / lap));
            rest = cells - laps * lap;
            position = $rtoi(rest);
            for (int i = 0; i < 8; i++)
                taps[i] = position < 8  ? (i >= position) :
                          position < 16 ? (i < position - 8) : 1'b1;
        end else if (tdc_go) begin
            tdc_running = 1'b1;
            tdc_start = $realtime;
        end
    end

    // Phase error of div against the nearest twin-delayed reference edge
    real last_sample = 0.0;
    real phase_error = 0.0;
    real worst_error = 0.0;
    int  tracked = 0;

    always @(posedge ref_clk) begin
        #(START_LATENCY);
        last_sample = $realtime;
    end

    always @(posedge div) begin
        phase_error = $realtime - last_sample;
        if (phase_error > REF_HALF)
            phase_error -= 2.0 * REF_HALF;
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

    // One run from enable to tracking
    task automatic run_case(input string name, input real fixed, output int preset,
                            output int final_coarse);
        int cycles, trials, clears, starts;
        bit ordered;
        fixed_half = fixed;
        rst_n = 1'b0;
        en = 1'b0;
        tracked = 0;
        worst_error = 0.0;
        decode_checks = 0;
        decode_failures = 0;
        #1;
        check({name, ": outputs known in reset"}, outputs_known());
        repeat (3) @(posedge ref_clk);
        check({name, ": bias powered down in reset"}, bias_pd === 1'b1 && go === 1'b0);
        #1000 rst_n = 1'b1;
        @(posedge ref_clk);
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
            if (go && acq)
                trials++;
            if (dut.load_preset)
                preset = dut.preset;
            if (cycles == 2 && bias_pd !== 1'b0)
                ordered = 1'b0;
        end
        $display("%s: tracking after %0d cycles, %0d trials, preset %0d, coarse %0d, fine word %0d",
                 name, cycles, trials, preset, coarse, dut.search_word);
        check({name, ": clear, one TDC run, then a search from a stopped ring"},
              clears == 1 && starts == 1 && ordered);
        check({name, ": thirteen aligned trials"}, trials == 13);
        check({name, ": tracking within 40 cycles of the bias wait's end"}, cycles - dut.BIAS_WAIT <= 40);

        repeat (60) @(posedge ref_clk);
        #(2 * START_LATENCY);
        $display("%s: phase error %0.1f ps, worst after 30 tracking cycles %0.1f ps, coarse %0d, word %0d",
                 name, phase_error, worst_error, coarse, dut.gear_word);
        check({name, ": phase error under 100 ps in tracking"}, tracked > 50 && worst_error < 100.0);
        check({name, ": outputs known in tracking"}, outputs_known());
        check({name, ": coarse ports decode to the coarse code at every reference edge"},
              decode_checks > 100 && decode_failures == 0);
        final_coarse = coarse;
    endtask

    // Cases
    initial begin
        int preset, nominal, fast, slow;

        $display("vertick_ctrl smoke bench at M = 8");
        sweep_coarse_codes();
        run_case("nominal DCO", 600.0, preset, nominal);
        check("nominal DCO: search ends near code 13", nominal >= 12 && nominal <= 14);

        run_case("fast DCO", 450.0, preset, fast);
        check("fast DCO: coarse code moves up from the preset", fast > preset);
        check("fast DCO: coarse code above the nominal one", fast > nominal);

        run_case("slow DCO", 750.0, preset, slow);
        check("slow DCO: coarse code moves down from the preset", slow < preset);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "smoke bench failed");
        $finish;
    end

endmodule
