// Tracking gear
module gear #(
    parameter int LOADS = 48
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       update,
    input  logic       leave,
    input  logic       early,
    input  logic [5:0] start,
    input  logic [2:0] gear_floor,
    input  logic [2:0] gear_ceiling,
    input  logic [4:0] kick_ceiling,
    input  logic [4:0] kick_per_code,
    output logic [5:0] fine2_count,
    output logic [4:0] kick_weight,
    output logic [2:0] level,
    output logic [5:0] word,
    output logic       active,
    output logic       deciding,
    output logic       reversal,
    output logic [2:0] run_next,
    output logic [2:0] level_next,
    output logic       pushed_end,
    output logic [2:0] level_floor,
    output logic [2:0] level_ceiling
);

    // Integral word in fine-2 codes with five fractional bits
    localparam int FRACTION = 5;
    localparam int WIDTH    = 12;
    localparam logic [WIDTH-1:0] TOP = WIDTH'(LOADS << FRACTION);

    logic [WIDTH-1:0] integral;
    logic [2:0]       bound_low, bound_high;
    logic [2:0]       run;
    logic             last, first;
    logic [FRACTION-1:0] accumulator;
    logic [FRACTION:0]   sum;
    logic             carry;
    logic [WIDTH:0]   step;
    logic [4:0]       kick_now, kick_next;
    logic [9:0]       mean_now, mean_next, mean_entry;
    logic signed [WIDTH+2:0] total, entry;
    logic [WIDTH-1:0] moved;

    // Keep the level between the floor and the ceiling, the ceiling winning
    assign bound_high = gear_ceiling > 3'd5 ? 3'd5 : gear_ceiling;
    assign bound_low  = gear_floor > bound_high ? bound_high : gear_floor;

    // Lower the level on a reversal and raise it after eight decisions one way
    always_comb begin
        reversal   = !first && (early != last);
        level_next = level;
        run_next   = run + 3'd1;
        if (reversal) begin
            run_next = 3'd1;
            if (level > bound_low)
                level_next = level - 3'd1;
        end else if (run == 3'd7) begin
            run_next = 3'd0;
            if (level < bound_high)
                level_next = level + 3'd1;
        end
        if (level_next > bound_high)
            level_next = bound_high;
        if (level_next < bound_low)
            level_next = bound_low;
        step = (WIDTH + 1)'(1) << level_next;
    end

    // Scale the kick with the level, one unit at least
    // Every input is an argument, so a continuous assignment that calls it sees each change.
    function automatic logic [4:0] kick_at(input logic [2:0] at, input logic [4:0] top_weight,
                                           input logic [2:0] top);
        logic [4:0] weight;
        weight = top_weight >> (top > at ? top - at : 3'd0);
        if (top_weight != 5'd0 && weight == 5'd0)
            weight = 5'd1;
        kick_at = weight;
    endfunction

    // Half a kick weight in 1/32 code, for kick units of a power of two in a fine-2 code
    // Zero units a code turns the compensation off.
    function automatic logic [9:0] mean_kick(input logic [4:0] weight, input logic [4:0] units);
        case (units)
            5'd1:    mean_kick = {weight, 4'd0} >> 0;
            5'd2:    mean_kick = {weight, 4'd0} >> 1;
            5'd4:    mean_kick = {weight, 4'd0} >> 2;
            5'd8:    mean_kick = {weight, 4'd0} >> 3;
            5'd16:   mean_kick = {weight, 4'd0} >> 4;
            default: mean_kick = '0;
        endcase
    endfunction

    assign kick_now   = kick_at(level, kick_ceiling, bound_high);
    assign kick_next  = kick_at(level_next, kick_ceiling, bound_high);
    assign mean_now   = mean_kick(kick_now, kick_per_code);
    assign mean_next  = mean_kick(kick_next, kick_per_code);
    assign mean_entry = mean_kick(kick_at(bound_high, kick_ceiling, bound_high), kick_per_code);

    // Move the word up when early, for a longer period, and follow the kick's mean the other way
    // The kick only adds delay, so its mean is half its weight. Taking each change of that mean off
    // the word keeps a change of level from stepping the frequency.
    assign total = $signed({3'b000, integral}) + (early ? $signed({2'b00, step}) : -$signed({2'b00, step}))
                   + $signed({5'd0, mean_now}) - $signed({5'd0, mean_next});
    assign moved = total < 0 ? '0 : total > $signed({3'b000, TOP}) ? TOP : total[WIDTH-1:0];

    // Flag a step past either end, where a carry would be needed
    assign pushed_end = total < 0 || total > $signed({3'b000, TOP});

    // Enter at the search's code less the ceiling's kick mean
    assign entry = $signed({3'b000, start, FRACTION'(0)}) - $signed({5'd0, mean_entry});

    // Update on the falling reference edge, like the search
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integral    <= '0;
            level       <= 3'd0;
            run         <= '0;
            last        <= 1'b0;
            first       <= 1'b1;
            accumulator <= '0;
            carry       <= 1'b0;
            kick_weight <= '0;
            active      <= 1'b0;
        end else if (load) begin
            integral    <= entry < 0 ? '0 : entry[WIDTH-1:0];
            level       <= bound_high;
            run         <= '0;
            last        <= 1'b0;
            first       <= 1'b1;
            accumulator <= '0;
            carry       <= 1'b0;
            kick_weight <= kick_at(bound_high, kick_ceiling, bound_high);
            active      <= 1'b1;
        end else if (leave) begin
            carry       <= 1'b0;
            kick_weight <= '0;
            active      <= 1'b0;
        end else if (update && active) begin
            integral    <= moved;
            level       <= level_next;
            run         <= run_next;
            last        <= early;
            first       <= 1'b0;
            kick_weight <= kick_next;

            // Add the new fraction and put its carry on one more load for this cycle
            {carry, accumulator} <= sum;
        end
    end

    assign sum = {1'b0, accumulator} + {1'b0, moved[FRACTION-1:0]};

    // Report this edge's decision to the lock detector
    assign deciding = update && active && !load && !leave;

    assign word          = integral[WIDTH-1:FRACTION];
    assign fine2_count   = word + {5'd0, carry && word < 6'(LOADS)};
    assign level_floor   = bound_low;
    assign level_ceiling = bound_high;

endmodule
