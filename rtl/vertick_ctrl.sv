// vertick control logic
module vertick_ctrl #(
    parameter int BIAS_WAIT      = 32,
    parameter int FINE1_IN_FINE2 = 20,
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
    output logic [47:0] fine2,
    output logic        go,
    output logic        acq,
    output logic        track,
    output logic [2:0]  m,
    output logic        bias_pd,
    output logic        lock,
    output logic        lol,
    output logic        unreachable
);

    // Fine word range: fine-1 at four, fine-2 at the middle of its loads
    localparam int FINE2_LOADS = 48;
    localparam int FINE_MIDDLE = 4 * FINE1_IN_FINE2 + FINE2_LOADS / 2;

    logic        load_preset, decide, load_gear, update;
    logic [5:0]  preset;
    // Keep the coarse code a net, so a bench can force it onto the decoder
    wire  [5:0]  coarse_code;
    logic [7:0]  search_word, gear_word;
    logic [7:0]  search_fine1;
    logic [FINE2_LOADS-1:0] search_fine2;
    logic [5:0]  search_fine2_count;

    sequencer #(
        .BIAS_WAIT(BIAS_WAIT)
    ) sequencer (
        .ref_clk, .rst_n, .en, .bias_pd, .tdc_clear, .tdc_go, .go, .acq, .track,
        .load_preset, .decide, .load_gear, .update
    );

    tdc_decode tdc_decode (
        .laps, .taps, .m_ratio, .k_offset, .g_quarter, .preset
    );

    search #(
        .FINE_MIDDLE(FINE_MIDDLE),
        .CHOICE_OFFSET(COARSE_IN_FINE2 / 2)
    ) search (
        .ref_clk, .rst_n, .load(load_preset), .decide, .early, .preset, .coarse(coarse_code),
        .word(search_word)
    );

    code_map #(
        .FINE1_IN_FINE2(FINE1_IN_FINE2),
        .FINE2_LOADS(FINE2_LOADS)
    ) code_map (
        .word(search_word), .fine1(search_fine1), .fine2(search_fine2),
        .fine2_count(search_fine2_count)
    );

    // Track on fine-2 alone from where the search left it
    // Fine-1 holds its search result, because the ratio of the fine steps is not calibrated and
    // every fine-1 change in tracking would land with that ratio's error as a phase step.
    gear #(
        .WORD_MAX(FINE2_LOADS)
    ) gear (
        .ref_clk, .rst_n, .load(load_gear), .update, .early, .start({2'b00, search_fine2_count}),
        .word(gear_word)
    );

    // Decode the coarse code into one group and one entry of the line
    assign coarse_group = 8'b1 << coarse_code[5:3];
    assign coarse_entry = 8'b1 << coarse_code[2:0];

    assign fine1 = search_fine1;

    always_comb begin
        for (int j = 0; j < FINE2_LOADS; j++)
            fine2[j] = track ? gear_word > 8'(j) : search_fine2[j];
    end

    // Divider ratio as the divider takes it
    assign m = 3'(m_ratio - 4'd1);

    // Status is not built yet
    assign lock        = 1'b0;
    assign lol         = 1'b0;
    assign unreachable = 1'b0;

endmodule
