// vertick_ctrl top for d_cosim
// ngspice's Icarus shim keeps one 32-bit word a port, and a wider port hangs it or loses its
// upper bits. This top splits fine2 into two 24-bit ports in the same bit order. It keeps the
// register port inside and writes M, K and G from constant inputs after reset, so a deck sets them
// as levels, and the kick units a code from KICK_UNITS. With TRACKING set it runs the tracking entry
// instead, and loads the same values into the register block at the release of reset.
`timescale 1ps/1ps

module vertick_ctrl_cosim #(
    parameter int TRACKING        = 0,
    parameter int ENTRY_CYCLE     = 40,
    parameter int COARSE          = 12,
    parameter int FINE1           = 4,
    parameter int FINE2           = 24,
    parameter int HOLD            = 0,
    parameter int HOLD_KICK_WEIGHT = 0,
    parameter int KICK_UNITS      = 4,
    parameter int BIAS_WAIT       = 32
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        early,
    input  logic        div_late,
    input  logic        window_early,
    input  logic        window_late,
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
    output logic [23:0] fine2_high,
    output logic [23:0] fine2_low,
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

    logic [47:0] fine2;
    logic        reg_we;
    logic [4:0]  reg_addr;
    logic [7:0]  reg_wdata, reg_rdata;
    logic [2:0]  written;

    assign fine2_high = fine2[47:24];
    assign fine2_low  = fine2[23:0];

    // Write M, K, G and the kick units on the first four rising edges after reset
    // A write of M starts no relock before the first TDC step, whether it lands in the bias wait or
    // in a tracking entry's TRACK.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            written <= 3'd0;
        else if (written != 3'd4)
            written <= written + 3'd1;

    always_comb begin
        reg_we    = written != 3'd4;
        reg_addr  = written == 3'd3 ? 5'd15 : {3'b000, written[1:0]};
        case (written)
            3'd0:    reg_wdata = {4'd0, m_ratio};
            3'd1:    reg_wdata = {2'd0, k_offset};
            3'd2:    reg_wdata = {2'd0, g_quarter};
            default: reg_wdata = 8'(KICK_UNITS);
        endcase
    end

    // Run the logic or its tracking entry
    // The analog top has no retimed run latch yet, so the ring reads stopped, which leaves every
    // code change and alignment unheld.
    if (TRACKING != 0) begin : entry
        vertick_ctrl_tracking #(
            .ENTRY_CYCLE(ENTRY_CYCLE), .COARSE(COARSE), .FINE1(FINE1), .FINE2(FINE2), .HOLD(HOLD),
            .HOLD_KICK_WEIGHT(HOLD_KICK_WEIGHT), .BIAS_WAIT(BIAS_WAIT)
        ) logic_top (
            .ref_clk, .rst_n, .en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .early, .div_late,
            .window_early, .window_late, .ring_stopped(1'b1), .laps, .taps, .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2,
            .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
        );

        // Load M, K, G and the kick units at the release of reset
        // An entry at cycle 0 reads the register block 1 ps after the release, before the writes
        // above reach it, so without this load it took m and the kick's mean from the reset values.
        // A value that the write refuses is not loaded, and its write then sets the error bit.
        // Only a rise after a fall counts, because a d_cosim run's rst_n first rises with the logic
        // supply, while the levels of M, K and G may still be coming up.
        initial forever begin
            @(negedge rst_n);
            @(posedge rst_n);
            if (m_ratio >= 4'd4 && m_ratio <= 4'd8)
                logic_top.ctrl.regs.ratio = m_ratio;
            else
                $display("vertick_ctrl_cosim: error, M of %0d is outside 4 to 8 at the release of reset",
                         m_ratio);
            if (!$isunknown(k_offset) && !$isunknown(g_quarter)) begin
                logic_top.ctrl.regs.k_offset  = k_offset;
                logic_top.ctrl.regs.g_quarter = g_quarter;
            end else
                $display("vertick_ctrl_cosim: error, K or G is unknown at the release of reset");
            if (KICK_UNITS == 0 || KICK_UNITS == 1 || KICK_UNITS == 2 || KICK_UNITS == 4
                || KICK_UNITS == 8 || KICK_UNITS == 16)
                logic_top.ctrl.regs.kick_per_code = 5'(KICK_UNITS);
            else
                $display("vertick_ctrl_cosim: error, %0d kick units a code is not 0 or a power of two to 16",
                         KICK_UNITS);
        end
    end else begin : plain
        vertick_ctrl #(
            .BIAS_WAIT(BIAS_WAIT)
        ) logic_top (
            .ref_clk, .rst_n, .en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .early, .div_late,
            .window_early, .window_late, .ring_stopped(1'b1), .laps, .taps, .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2,
            .kick_weight, .go, .acq, .track, .m, .bias_pd, .lock, .lol, .unreachable
        );
    end

endmodule
