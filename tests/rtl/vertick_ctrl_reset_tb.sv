// vertick control reset test
`timescale 1ps/1fs

module vertick_ctrl_reset_tb;

    localparam int LOCK_LIMIT = 400;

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

    vertick_ctrl dut (
        .ref_clk, .rst_n, .en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .early, .div_late,
        .window_early, .window_late, .ring_stopped,
        .laps, .taps, .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2,
        .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
    );

    // Hold the reference low until after reset falls, so no edge defines a flop before the reset does
`define REF_START 60000.0
    `include "vertick_loop_model.svh"

    // Test every output bit by reduction, because Icarus 13 reports any concatenation over 32 bits as unknown
    // Each group stays under 32 bits, and a reduction over an x or z bit is x.
    function automatic bit outputs_known();
        outputs_known = (^{tdc_go, tdc_clear, go, acq, track, m, bias_pd, lock, lol, unreachable}) !== 1'bx
                        && (^coarse_group) !== 1'bx && (^coarse_entry) !== 1'bx && (^fine1) !== 1'bx
                        && (^fine2[23:0]) !== 1'bx && (^fine2[47:24]) !== 1'bx
                        && (^kick_weight) !== 1'bx && (^reg_rdata) !== 1'bx;
    endfunction

    // Count edges with an unknown output from the reset on, on both reference edges
    bit counting = 1'b0;
    int edges = 0;
    int unknown = 0;

    always @(ref_clk) begin
        #1;
        if (counting) begin
            edges++;
            if (!outputs_known()) begin
                unknown++;
                if (unknown <= 5)
                    $display("reset test: unknown output at %0.1f ns", $realtime / 1000.0);
            end
        end
    end

    initial begin
        int cycles;

        $display("reset test: reset, enable and the first lock in a behavioural loop at M = 8");

        // Reset after time zero, before the reference starts
        #(3.3 * REF_HALF) rst_n = 1'b0;
        counting = 1'b1;
        #1;
        if (!outputs_known()) begin
            unknown++;
            $display("reset test: unknown output just after reset falls");
        end
        #(4.0 * REF_HALF) rst_n = 1'b1;
        $display("reset test: reset released at %0.1f ns", $realtime / 1000.0);

        // Enable with the registers at their reset values
        @(posedge ref_clk);
        #1000 en = 1'b1;

        // Run to the first lock
        for (cycles = 0; cycles < LOCK_LIMIT && lock !== 1'b1; cycles++) begin
            @(posedge ref_clk);
            if (cycles % 20 == 19)
                $display("reset test: cycle %0d, sequencer state %0d, unknown edges so far %0d",
                         cycles + 1, dut.state_code, unknown);
        end
        @(posedge ref_clk);
        #2;
        counting = 1'b0;

        $display("reset test: %0d reference edges checked, lock after %0d cycles of enable", edges, cycles);
        $display("unknown_outputs = %0d", unknown);
        if (lock !== 1'b1)
            $fatal(1, "reset test: lock never reached within %0d cycles", LOCK_LIMIT);
        $finish;
    end

endmodule
