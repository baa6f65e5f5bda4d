// vertick control logic
module vertick_ctrl #(
    parameter int BIAS_WAIT = 32,
    parameter int FINE2_LOW = 12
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

    localparam int FINE2_LOADS = 48;
    localparam int WINDOW_LOW  = 12;

    logic        load_preset, use_stored, decide, load_gear, update, halted, carrying, hold_gear;
    logic [3:0]  state_code;
    logic [3:0]  ratio;
    logic [5:0]  k_offset, g_quarter;
    logic [2:0]  gear_floor, gear_ceiling;
    logic [4:0]  kick_ceiling, kick_per_code;
    logic [5:0]  lock_window;
    logic signed [7:0] lock_point;
    logic [5:0]  fine1_step, lock_drift;
    logic        ratio_write;
    logic [5:0]  preset;
    logic        preset_bad, saturated, lost;
    // Keep the coarse code a net, so a bench can force it onto the decoder
    wire  [5:0]  coarse_code;
    logic [5:0]  search_coarse, carry_start, carry_fine1_step;
    logic [3:0]  fine1_count;
    logic [7:0]  coarse_step, coarse_step_estimate;
    logic        carry_request, carry_apply, carry_applied, carried;
    logic        decision_held, held_early, stopped_seen, search_decide, search_early;
    logic [5:0]  gear_word, gear_fine2_count;
    logic [2:0]  gear_level, gear_run_next, gear_level_next, gear_floor_bound, gear_ceiling_bound;
    logic        gear_active, gear_deciding, gear_reversal, gear_pushed_end;
    logic [3:0]  search_fine1_count, found_fine1;
    logic [5:0]  search_fine2_count, found_fine2, fine2_count;
    logic signed [7:0] bias;
    logic signed [6:0] correction;
    logic signed [5:0] trial_shift;
    logic        learned, learn, gave_up, counted;
    logic [5:0]  held;
    logic [10:0] kick_mean, tracked;

    regs regs (
        .ref_clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .ratio, .k_offset, .g_quarter, .gear_floor, .gear_ceiling, .kick_ceiling, .kick_per_code, .lock_window,
        .lock_point, .fine1_step, .lock_drift, .coarse_step_estimate,
        .ratio_write, .learned_bias(bias), .coarse_step, .lock, .lol,
        .unreachable, .coarse_code, .fine1_count,
        .fine2_count, .gear_level, .state(state_code)
    );

    sequencer #(
        .BIAS_WAIT(BIAS_WAIT)
    ) sequencer (
        .ref_clk, .rst_n, .en, .ratio, .ratio_write, .preset_bad, .saturated, .lost, .locked(lock),
        .decision_held, .stopped_seen, .carry_request, .carry_applied, .bias_pd,
        .tdc_clear, .tdc_go, .go, .acq, .track, .m, .load_preset, .use_stored, .decide, .load_gear,
        .update, .halted, .carrying, .hold_gear, .state_code
    );

    // Hold a search decision until the ring has stopped
    // A slow trial can still run on the falling edge that takes its decision. The detector sampled
    // it on the rising edge, so the decision itself holds, and only the code change waits.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            decision_held <= 1'b0;
            held_early    <= 1'b0;
            stopped_seen  <= 1'b1;
        end else begin
            stopped_seen <= ring_stopped;
            if (decide && !ring_stopped) begin
                decision_held <= 1'b1;
                held_early    <= early;
            end else if (ring_stopped)
                decision_held <= 1'b0;
        end

    assign search_decide = (decide || decision_held) && ring_stopped;
    assign search_early  = decision_held ? held_early : early;

    tdc_decode #(
        .WINDOW_LOW(WINDOW_LOW)
    ) tdc_decode (
        .ref_clk, .rst_n, .capture(load_preset && !use_stored), .use_stored, .laps, .taps, .ratio,
        .k_offset, .g_quarter, .preset, .preset_bad
    );

    // Search with the trials shifted by half the bias over M, and correct its result by the whole of it
    search #(
        .WINDOW_LOW(WINDOW_LOW),
        .FINE2_LOW(FINE2_LOW),
        .LOADS(FINE2_LOADS)
    ) search (
        .ref_clk, .rst_n, .load(load_preset), .decide(search_decide), .early(search_early), .preset,
        .correction, .trial_shift, .fine1_step, .coarse(search_coarse), .fine1_count(search_fine1_count),
        .fine2_count(search_fine2_count), .found_fine1, .found_fine2, .saturated
    );

    // Take the kick's mean, half its weight, in 1/32 fine-2 code as the gear does
    always_comb begin
        case (kick_per_code)
            5'd1:    kick_mean = {2'd0, kick_weight, 4'd0};
            5'd2:    kick_mean = {3'd0, kick_weight, 3'd0};
            5'd4:    kick_mean = {4'd0, kick_weight, 2'd0};
            5'd8:    kick_mean = {5'd0, kick_weight, 1'd0};
            5'd16:   kick_mean = {6'd0, kick_weight};
            default: kick_mean = '0;
        endcase
    end

    // Follow the ring's frequency as the gear's word with the kick's mean
    assign tracked = {gear_word, 5'd0} + kick_mean;

    // Learn the bias from the mean tracked word over the lock window, and start it from the lock point at enable
    // A carry moves the word by a step that is only estimated, so no bias is learned or estimated after
    // one until the next search.
    learned_bias learned_bias (
        .ref_clk, .rst_n, .clear(bias_pd), .lock_point, .ratio({1'b0, m} + 4'd1), .window(lock_window),
        .counted, .held, .learn(learn && !carried), .guess(gave_up && !carried), .tracked,
        .fine1_count(search_fine1_count),
        .fine2_count(gear_fine2_count), .kick_mean, .found_fine1, .found_fine2, .fine1_step, .bias, .learned,
        .correction, .trial_shift
    );

    // Track on fine-2 from where the search left it, and carry into fine-1 or the coarse code
    // Each carry reloads the gear at its ceiling, because the first fine-1 step is only an
    // estimate and the word may land several codes off. The gear stays loaded through the carry.
    gear #(
        .LOADS(FINE2_LOADS)
    ) gear (
        .ref_clk, .rst_n, .load(load_gear || carry_apply), .update,
        .leave(!track && !load_gear && !hold_gear), .early,
        .start(carry_apply ? carry_start : search_fine2_count), .gear_floor, .gear_ceiling, .kick_ceiling,
        .kick_per_code,
        .fine2_count(gear_fine2_count), .kick_weight, .level(gear_level), .word(gear_word),
        .active(gear_active), .deciding(gear_deciding), .reversal(gear_reversal),
        .run_next(gear_run_next), .level_next(gear_level_next), .pushed_end(gear_pushed_end),
        .level_floor(gear_floor_bound), .level_ceiling(gear_ceiling_bound)
    );

    lock_detect lock_detect (
        .ref_clk, .rst_n, .tracking(track && gear_active), .deciding(gear_deciding),
        .reversal(gear_reversal), .level(gear_level_next), .level_floor(gear_floor_bound),
        .level_ceiling(gear_ceiling_bound), .pushed_end(gear_pushed_end), .div_late, .window_early,
        .window_late, .learned, .carried, .window(lock_window), .tracked, .drift_limit(lock_drift), .lock,
        .lol, .lost, .counted, .held, .learn, .gave_up
    );

    // Carry at a fine-2 end while the ring is stopped
    carry #(
        .LOADS(FINE2_LOADS)
    ) carry (
        .ref_clk, .rst_n, .clear(load_preset), .power_down(bias_pd), .tracking(track && gear_active),
        .carrying, .ring_stopped, .word(gear_word), .kick_weight, .kick_per_code, .level(gear_level),
        .level_floor(gear_floor_bound), .search_coarse, .search_fine1(search_fine1_count),
        .fine1_step_estimate(fine1_step), .coarse_step_estimate, .request(carry_request), .apply(carry_apply),
        .applied(carry_applied), .carried, .start(carry_start), .coarse(coarse_code), .fine1(fine1_count),
        .fine1_step(carry_fine1_step), .coarse_step
    );

    // Take fine-2 from the gear once it is loaded, which happens on a falling edge
    assign fine2_count = gear_active ? gear_fine2_count : search_fine2_count;

    code_map #(
        .LOADS(FINE2_LOADS)
    ) code_map (
        .coarse(coarse_code), .fine1_count, .fine2_count, .coarse_group,
        .coarse_entry, .fine1, .fine2
    );

    assign unreachable = halted;

endmodule
