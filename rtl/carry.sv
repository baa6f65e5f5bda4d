// Carry in tracking
module carry #(
    parameter int LOADS = 48,
    parameter int COARSE_FINE1 = 5,
    parameter int ZONE_MOST = 4
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              power_down,
    input  logic              tracking,
    input  logic              carrying,
    input  logic              ring_stopped,
    input  logic [5:0]        word,
    input  logic [4:0]        kick_weight,
    input  logic [4:0]        kick_per_code,
    input  logic [2:0]        level,
    input  logic [2:0]        level_floor,
    input  logic [5:0]        search_coarse,
    input  logic [3:0]        search_fine1,
    input  logic [5:0]        fine1_step_estimate,
    input  logic [7:0]        coarse_step_estimate,
    output logic              request,
    output logic              apply,
    output logic              applied,
    output logic              carried,
    output logic [5:0]        start,
    output logic [5:0]        coarse,
    output logic [3:0]        fine1,
    output logic [5:0]        fine1_step,
    output logic [7:0]        coarse_step
);

    logic signed [7:0] coarse_offset;
    logic signed [4:0] fine1_offset;
    logic [5:0]        step_learned;
    logic [7:0]        coarse_learned;
    logic              step_known, coarse_known;
    logic [5:0]        mean;
    logic signed [8:0] level_word, zone;
    logic              settled, at_edge;
    logic              low, high, fine_up, fine_down, coarse_up, coarse_down;
    logic signed [9:0] remainder_five, remainder;
    logic [3:0]        fine1_share;
    logic signed [9:0] moved, target;
    logic              watching, watching_coarse, watching_up;
    logic [5:0]        landed;
    logic signed [9:0] learned_step, learned_coarse, settled_move;
    logic [9:0]        coarse_estimate;

    // Codes with the carries since the search
    assign coarse = 6'($signed({2'b00, search_coarse}) + coarse_offset);
    assign fine1  = 4'($signed({1'b0, search_fine1}) + fine1_offset);

    // Take the learned steps once a carry has measured them
    // Without a written estimate the coarse step starts at 5.5 fine-1 steps, the middle of the
    // corners' ratios in the model.
    assign fine1_step      = step_known ? step_learned : fine1_step_estimate;
    assign coarse_estimate = coarse_step_estimate != 8'd0 ? {2'd0, coarse_step_estimate}
                                                          : (10'd11 * {4'd0, fine1_step}) >> 1;
    assign coarse_step     = coarse_known ? coarse_learned : coarse_estimate > 10'd255 ? 8'd255 : coarse_estimate[7:0];

    // Whole codes of the kick's mean, which the gear keeps off its word
    always_comb
        case (kick_per_code)
            5'd1:    mean = ({1'b0, kick_weight} + 6'd1) >> 1;
            5'd2:    mean = ({1'b0, kick_weight} + 6'd2) >> 2;
            5'd4:    mean = ({1'b0, kick_weight} + 6'd4) >> 3;
            5'd8:    mean = ({1'b0, kick_weight} + 6'd8) >> 4;
            5'd16:   mean = ({1'b0, kick_weight} + 6'd16) >> 5;
            default: mean = '0;
        endcase

    // Compare the word that sets the frequency with a zone at each end
    // The zone is half of (R - 1)/2 fine-1 steps, R being the fine-2 range over the step in use, so a
    // carried word lands (48 - S)/2 codes short of the opposite zone. That is room for a step that is
    // still off, so the word settles outside the opposite zone and does not carry straight back.
    assign level_word = $signed({3'b000, word}) + $signed({3'b000, mean});
    assign zone       = (LOADS - fine1_step) >> 2 > ZONE_MOST ? 9'(ZONE_MOST) : $signed(9'((LOADS - fine1_step) >> 2));
    assign low        = level_word < zone;
    assign high       = level_word > 9'(LOADS) - zone;

    // Wait for the gear to settle near its floor before a carry, unless the word is at an end
    // A search can leave the word inside a zone while the gear still slews from its ceiling, and a
    // carry then would land by an estimated step on a word that has not settled. The end is judged
    // on W itself, which saturates, since the level word holds up to four codes of kick mean above it.
    assign settled    = level <= level_floor + 3'd1;
    assign at_edge    = word < 6'd2 || word > 6'(LOADS - 2);

    // Carry into fine-1 where it has room, otherwise into the coarse code
    assign fine_down   = low && fine1 != 4'd0;
    assign fine_up     = high && fine1 != 4'd8;
    assign coarse_down = low && fine1 == 4'd0 && coarse != 6'd0;
    assign coarse_up   = high && fine1 == 4'd8 && coarse != 6'd63;
    assign request     = tracking && !watching && (settled || at_edge)
                         && (fine_down || fine_up || coarse_down || coarse_up);

    // Split the coarse step into whole fine-1 steps and a rest of fine-2 codes under one step
    assign remainder_five = $signed({2'b00, coarse_step}) - $signed(10'(COARSE_FINE1 * fine1_step));
    always_comb begin
        if (remainder_five < 0) begin
            fine1_share = 4'(COARSE_FINE1 - 1);
            remainder   = remainder_five + $signed({4'd0, fine1_step});
        end else if (remainder_five >= $signed({4'd0, fine1_step})) begin
            fine1_share = 4'(COARSE_FINE1 + 1);
            remainder   = remainder_five - $signed({4'd0, fine1_step});
        end else begin
            fine1_share = 4'(COARSE_FINE1);
            remainder   = remainder_five;
        end
    end

    // Move the word the other way by what fine-1 or the coarse code took over
    always_comb begin
        if (fine_up)
            moved = -$signed({4'd0, fine1_step});
        else if (fine_down)
            moved = $signed({4'd0, fine1_step});
        else if (coarse_up)
            moved = -remainder;
        else
            moved = remainder;
        target = $signed({1'b0, level_word}) + moved;
    end

    // Apply on the first falling edge of the carry that finds the ring stopped
    assign apply = carrying && ring_stopped && !applied;
    assign start = target < 0 ? 6'd0 : target > 10'(LOADS) ? 6'(LOADS) : 6'(target);

    // Learn the step from where the word settles, the gear's floor standing for settled
    // A word that lands short of the step settles further on, by the step's error.
    assign settled_move   = watching_up ? $signed({4'd0, landed}) - 10'(level_word)
                                        : 10'(level_word) - $signed({4'd0, landed});
    assign learned_step   = $signed({4'd0, fine1_step}) + settled_move;
    assign learned_coarse = $signed({2'b00, coarse_step}) + settled_move;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_offset   <= '0;
            fine1_offset    <= '0;
            applied         <= 1'b0;
            carried         <= 1'b0;
            watching        <= 1'b0;
            watching_coarse <= 1'b0;
            watching_up     <= 1'b0;
            landed          <= '0;
            step_learned    <= '0;
            coarse_learned  <= '0;
            step_known      <= 1'b0;
            coarse_known    <= 1'b0;
        end else begin
            if (!carrying)
                applied <= 1'b0;

            // Forget the steps at power-down, and the carries at each search
            if (power_down) begin
                step_known   <= 1'b0;
                coarse_known <= 1'b0;
            end
            if (clear) begin
                coarse_offset <= '0;
                fine1_offset  <= '0;
                carried       <= 1'b0;
                watching      <= 1'b0;
            end

            // Move the codes with the ring stopped
            else if (apply) begin
                applied         <= 1'b1;
                carried         <= 1'b1;
                landed          <= start;
                watching        <= 1'b1;
                watching_up     <= fine_up || coarse_up;
                watching_coarse <= coarse_up || coarse_down;
                if (fine_up)
                    fine1_offset <= fine1_offset + 5'sd1;
                else if (fine_down)
                    fine1_offset <= fine1_offset - 5'sd1;
                else if (coarse_up) begin
                    coarse_offset <= coarse_offset + 8'sd1;
                    fine1_offset  <= fine1_offset - $signed({1'b0, fine1_share});
                end else begin
                    coarse_offset <= coarse_offset - 8'sd1;
                    fine1_offset  <= fine1_offset + $signed({1'b0, fine1_share});
                end
            end

            // Learn once the gear reaches its floor in tracking after the carry
            else if (watching && tracking && level == level_floor) begin
                watching <= 1'b0;
                if (watching_coarse) begin
                    coarse_learned <= learned_coarse < 10'sd1 ? 8'd1 : learned_coarse > 10'sd255 ? 8'd255
                                                                                                 : 8'(learned_coarse);
                    coarse_known   <= 1'b1;
                end else begin
                    step_learned <= learned_step < 10'sd1 ? 6'd1 : learned_step > 10'(LOADS) ? 6'(LOADS)
                                                                                              : 6'(learned_step);
                    step_known   <= 1'b1;
                end
            end
        end
    end

endmodule
