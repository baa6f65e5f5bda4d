// TDC decode bench
`timescale 1ps/1ps

module tdc_decode_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       capture = 1'b0;
    logic       use_stored = 1'b0;
    logic [5:0] laps = '0;
    logic [7:0] taps = '1;
    logic [3:0] ratio = 4'd8;
    logic [5:0] k_offset = 6'd12;
    logic [5:0] g_quarter = 6'd6;
    logic [5:0] preset;
    logic       preset_bad;

    int passed = 0;
    int failed = 0;

    tdc_decode dut (
        .ref_clk, .rst_n, .capture, .use_stored, .laps, .taps, .ratio, .k_offset, .g_quarter,
        .preset, .preset_bad
    );

    always #10000 ref_clk = ~ref_clk;

    // Checks
    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: preset %0d, refused %b", name, preset, preset_bad);
        end
    endtask

    // Taps that the ring leaves at edge position pos, taps[i] being ring tap i + 1
    function automatic logic [7:0] taps_at(input int pos);
        if (pos == 0)
            return 8'hff;
        if (pos <= 8)
            return 8'hff << pos;
        return 8'hff >> (16 - pos);
    endfunction

    // Apply one reading and ratio, and let the decode settle
    task automatic read(input int lap_count, input int pos, input int m, input int k);
        laps     = 6'(lap_count);
        taps     = taps_at(pos);
        ratio    = 4'(m);
        k_offset = 6'(k);
        #1000;
    endtask

    initial begin
        #15000 rst_n = 1'b1;

        // Decode every edge position within a lap
        for (int pos = 0; pos < 16; pos++) begin
            read(10, pos, 4, 0);
            check($sformatf("position %0d with 10 laps and G of 6 quarters gives N = %0d", pos, 175 + pos),
                  dut.measured == 11'(175 + pos) && preset == 6'((175 + pos) / 8) && !preset_bad);
        end

        // Count the gate in quarter cells
        g_quarter = 6'd4;
        read(16, 4, 4, 0);
        check("G of 4 quarters: 16 laps and position 4 give N = 276, so N/8 = 34", preset == 6'd34);
        g_quarter = 6'd6;
        read(16, 4, 4, 0);
        check("G of 6 quarters: 16 laps and position 4 give N = 284, so N/8 = 35", preset == 6'd35);

        // Shift and average at each ratio, from N = 284
        read(16, 4, 8, 0);
        check("M = 8 takes N/16 = 17", preset == 6'd17);
        read(16, 4, 5, 0);
        check("M = 5 takes the mean of N/8 and N/16, 26", preset == 6'd26);
        read(16, 4, 7, 0);
        check("M = 7 takes the same mean, 26", preset == 6'd26);

        // Clamp a preset a little below the line and search from code 0
        // 10 laps and position 8 at M = 8 give N = 183 and S = 11, the slow corner's reading.
        read(10, 8, 8, 12);
        check("S = 11 less K = 12 is accepted and clamped to code 0", preset == 6'd0 && !preset_bad);
        read(10, 8, 8, 30);
        check("S = 11 less K = 30, 19 below the line, still has code 0 in its window", preset == 6'd0 && !preset_bad);
        read(10, 8, 8, 31);
        check("S = 11 less K = 31, 20 below the line, has no code of its window on the line", preset_bad);

        // Clamp a preset a little above the line, and refuse one whose window lies past its top
        // 34 laps and position 0 at M = 4 give N = 595 and S = 74.
        read(34, 0, 4, 0);
        check("S = 74 is accepted and clamped to code 63", preset == 6'd63 && !preset_bad);
        read(34, 8, 4, 0);
        check("S = 75, whose window still holds code 63, is accepted", preset == 6'd63 && !preset_bad);
        read(35, 0, 4, 0);
        check("S = 76, whose window starts past code 63, is refused", preset_bad);

        // Refuse a count of too few laps however good its preset
        read(7, 15, 8, 0);
        check("7 laps are refused", preset_bad);
        read(8, 0, 8, 0);
        check("8 laps are accepted", !preset_bad && preset == 6'd8);

        // Keep N at capture and reuse it for another ratio
        read(16, 4, 8, 0);
        @(posedge ref_clk) capture = 1'b1;
        @(posedge ref_clk) capture = 1'b0;
        read(3, 0, 4, 0);
        use_stored = 1'b1;
        #1000;
        check("the stored N = 284 gives N/8 = 35 at M = 4 while the live laps read 3", preset == 6'd35 && !preset_bad);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tdc_decode_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
