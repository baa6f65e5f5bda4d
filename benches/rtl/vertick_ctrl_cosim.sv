// vertick_ctrl top for d_cosim
// ngspice's Icarus shim keeps one 32-bit word a port, and a wider port hangs it or loses its
// upper bits. This top splits fine2 into two 24-bit ports in the same bit order, so the d_cosim
// vectors are those of vertick_ctrl itself. With TRACKING set it runs the tracking entry instead.
`timescale 1ps/1ps

module vertick_ctrl_cosim #(
    parameter int TRACKING        = 0,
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
    output logic [23:0] fine2_high,
    output logic [23:0] fine2_low,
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

    assign fine2_high = fine2[47:24];
    assign fine2_low  = fine2[23:0];

    // Run the logic or its tracking entry
    if (TRACKING != 0) begin : entry
        vertick_ctrl_tracking #(
            .ENTRY_CYCLE(ENTRY_CYCLE), .COARSE(COARSE), .FINE1(FINE1), .FINE2(FINE2),
            .BIAS_WAIT(BIAS_WAIT), .FINE1_IN_FINE2(FINE1_IN_FINE2),
            .COARSE_IN_FINE2(COARSE_IN_FINE2)
        ) logic_top (
            .ref_clk, .rst_n, .en, .early, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
            .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2, .go, .acq,
            .track, .m, .bias_pd, .lock, .lol, .unreachable
        );
    end else begin : plain
        vertick_ctrl #(
            .BIAS_WAIT(BIAS_WAIT), .FINE1_IN_FINE2(FINE1_IN_FINE2),
            .COARSE_IN_FINE2(COARSE_IN_FINE2)
        ) logic_top (
            .ref_clk, .rst_n, .en, .early, .laps, .taps, .m_ratio, .k_offset, .g_quarter,
            .tdc_go, .tdc_clear, .coarse_group, .coarse_entry, .fine1, .fine2, .go, .acq,
            .track, .m, .bias_pd, .lock, .lol, .unreachable
        );
    end

endmodule
