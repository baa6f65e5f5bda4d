// Enable to tracking sequencer
module sequencer #(
    parameter int BIAS_WAIT = 32,
    parameter int DECISIONS = 13,
    parameter int STOP_WAIT = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] ratio,
    input  logic       ratio_write,
    input  logic       preset_bad,
    input  logic       saturated,
    input  logic       lost,
    output logic       bias_pd,
    output logic       tdc_clear,
    output logic       tdc_go,
    output logic       go,
    output logic       acq,
    output logic       track,
    output logic [2:0] m,
    output logic       load_preset,
    output logic       use_stored,
    output logic       decide,
    output logic       load_gear,
    output logic       update,
    output logic       halted,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {
        OFF, BIAS, CLEAR, TDC_GO, TDC_RUN, PRESET, TRIAL, WAIT, ALIGN, FIRST, TRACK, STOP, HALT
    } state_t;

    state_t     state, state_next;
    logic [5:0] count, count_next;
    logic       measured, measured_next;
    logic       retried, retried_next;
    logic       relock, relock_next;
    logic       stop_to_preset, stop_to_preset_next;

    // Step through the sequence
    // A write of M before the first TDC step needs no relock, because the preset reads M anyway.
    always_comb begin
        state_next          = state;
        count_next          = count;
        measured_next       = measured;
        retried_next        = retried;
        relock_next         = relock;
        stop_to_preset_next = stop_to_preset;
        case (state)
            OFF: begin
                state_next    = BIAS;
                count_next    = '0;
                measured_next = 1'b0;
                retried_next  = 1'b0;
            end
            BIAS: begin
                count_next = count + 6'd1;
                if (count == 6'(BIAS_WAIT - 1))
                    state_next = CLEAR;
            end
            CLEAR:   state_next = TDC_GO;
            TDC_GO:  state_next = TDC_RUN;
            TDC_RUN: begin
                state_next    = PRESET;
                measured_next = 1'b1;
                relock_next   = 1'b0;
            end

            // Repeat the TDC step once for a preset off the line, then give up
            PRESET: begin
                count_next = '0;
                if (!preset_bad) begin
                    state_next   = TRIAL;
                    retried_next = 1'b0;
                end else if (!retried) begin
                    state_next   = CLEAR;
                    retried_next = 1'b1;
                end else
                    state_next = HALT;
            end
            TRIAL: begin
                if (saturated)
                    state_next = HALT;
                else
                    state_next = WAIT;
            end
            WAIT: begin
                count_next = count + 6'd1;
                if (saturated)
                    state_next = HALT;
                else if (count == 6'(DECISIONS - 1))
                    state_next = ALIGN;
                else
                    state_next = TRIAL;
            end
            ALIGN:   state_next = FIRST;
            FIRST:   state_next = TRACK;
            TRACK: begin
                if (lost) begin
                    state_next          = STOP;
                    count_next          = '0;
                    stop_to_preset_next = 1'b0;
                end
            end

            // Wait for the ring to stop on its count before m or the codes change
            STOP: begin
                count_next = count + 6'd1;
                if (count == 6'(STOP_WAIT - 1) && stop_to_preset)
                    state_next = PRESET;
                else if (count == 6'(STOP_WAIT - 1))
                    state_next = CLEAR;
            end
            HALT: ;
            default: state_next = OFF;
        endcase

        // Relock on a write of M once N is known, reusing N
        if (ratio_write && measured && state != OFF && state != STOP) begin
            state_next          = STOP;
            count_next          = '0;
            stop_to_preset_next = 1'b1;
            retried_next        = 1'b0;
            relock_next         = 1'b1;
        end

        if (!en)
            state_next = OFF;
    end

    // Register the state and the outputs decoded from it, so no output glitches
    // Keep acq high outside tracking, so a free-running ring stops on its next count. ALIGN keeps it
    // high too, so the last trial's ring stops on its count even when it is slow.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            count          <= '0;
            measured       <= 1'b0;
            retried        <= 1'b0;
            relock         <= 1'b0;
            stop_to_preset <= 1'b0;
            bias_pd        <= 1'b1;
            tdc_clear      <= 1'b0;
            tdc_go         <= 1'b0;
            go             <= 1'b0;
            acq            <= 1'b1;
            track          <= 1'b0;
            m              <= 3'd7;
            load_preset    <= 1'b0;
            use_stored     <= 1'b0;
            decide         <= 1'b0;
            load_gear      <= 1'b0;
            update         <= 1'b0;
            halted         <= 1'b0;
        end else begin
            state          <= state_next;
            count          <= count_next;
            measured       <= measured_next;
            retried        <= retried_next;
            relock         <= relock_next;
            stop_to_preset <= stop_to_preset_next;
            bias_pd        <= state_next == OFF;
            tdc_clear      <= state_next == CLEAR;
            tdc_go         <= state_next == TDC_GO;
            go             <= state_next == TRIAL || state_next == ALIGN || state_next == FIRST
                              || state_next == TRACK;
            acq            <= state_next != FIRST && state_next != TRACK;
            track          <= state_next == TRACK;
            load_preset    <= state_next == PRESET;
            use_stored     <= state_next == PRESET && relock_next;
            decide         <= (state_next == TRIAL && count_next != 6'd0) || state_next == ALIGN;
            load_gear      <= state_next == FIRST;
            update         <= state_next == TRACK;
            halted         <= state_next == HALT;

            // Change the divider's ratio only at the preset, with the ring stopped
            if (state_next == PRESET)
                m <= 3'(ratio - 4'd1);
        end
    end

    assign state_code = state;

endmodule
