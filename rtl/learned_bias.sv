// Learned search bias
module learned_bias #(
    parameter int LOADS = 48
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic [3:0]        ratio,
    input  logic [5:0]        search_count,
    output logic [5:0]        start,
    input  logic              learn,
    input  logic [5:0]        tracked,
    input  logic [5:0]        entered,
    output logic signed [7:0] bias,
    output logic              learned
);

    logic signed [7:0]  difference;
    logic signed [11:0] product;
    logic signed [7:0]  reciprocal;
    logic signed [15:0] scaled;
    logic signed [8:0]  shifted;

    // Store M times the distance the gear moved from the search's result
    assign difference = $signed({2'b00, tracked}) - $signed({2'b00, entered});
    assign product    = difference * $signed({1'b0, ratio});

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            bias    <= '0;
            learned <= 1'b0;
        end else if (clear) begin
            bias    <= '0;
            learned <= 1'b0;
        end else if (learn) begin
            bias    <= product > 12'sd127 ? 8'sd127 : product < -12'sd128 ? -8'sd128 : product[7:0];
            learned <= 1'b1;
        end

    // Divide by the new M through 256 / M, rounded
    always_comb begin
        case (ratio)
            4'd4:    reciprocal = 8'sd64;
            4'd5:    reciprocal = 8'sd51;
            4'd6:    reciprocal = 8'sd43;
            4'd7:    reciprocal = 8'sd37;
            default: reciprocal = 8'sd32;
        endcase
        scaled = bias * reciprocal + 16'sd128;
    end

    // Start the gear from the corrected result, inside the fine-2 range
    assign shifted = $signed({3'b000, search_count}) + 9'(scaled >>> 8);
    assign start   = shifted < 0 ? 6'd0 : shifted > 9'(LOADS) ? 6'(LOADS) : shifted[5:0];

endmodule
