// Harness test stand-in
module vertick_ctrl #(
    parameter int FAULT = 0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    input  logic        early,
    input  logic        div_late,
    input  logic        window_early,
    input  logic        window_late,
    input  logic        ring_stopped,
    input  logic [5:0]  laps,
    input  logic [7:0]  taps,
    output logic        tdc_go,
    output logic        tdc_clear,
    output logic [7:0]  coarse_group,
    output logic [7:0]  coarse_entry,
    output logic [7:0]  fine1,
    output logic [47:0] fine2,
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

    logic [5:0] code, code_rising;
    logic [3:0] ratio;

    // Sequencer outputs on the rising edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_pd     <= 1'b1;
            ratio       <= 4'd8;
            code_rising <= '0;
        end else begin
            bias_pd     <= !en;
            code_rising <= code_rising + 6'd1;
            if (reg_we && reg_addr == 4'd0)
                ratio <= reg_wdata[3:0];
        end
    end

    // Codes on the falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= code + 6'd1;
    end

    // Break one rule of the interface where FAULT asks
    wire [5:0] coarse = FAULT == 1 ? code_rising : code;
    assign coarse_group = FAULT == 3 ? (8'b1 << coarse[5:3]) | 8'b1000_0000 : 8'b1 << coarse[5:3];
    assign coarse_entry = 8'b1 << coarse[2:0];
    assign fine1 = 8'b0000_0111;
    assign fine2 = FAULT == 2 ? {44'd0, 4'bx111} : {40'd0, 8'hff};
    assign kick_weight = 5'd3;

    assign m = 3'(ratio - 4'd1);
    assign reg_rdata = {4'd0, ratio};
    assign {tdc_go, tdc_clear, track} = '0;
    assign go  = FAULT == 4 ? !bias_pd : 1'b0;
    assign acq = FAULT == 4 ? 1'b0 : 1'b1;
    assign {lock, lol, unreachable} = '0;

endmodule
