// Enable to tracking sequencer
module sequencer #(
    parameter int BIAS_WAIT = 32,
    parameter int DECISIONS = 14,
    parameter int STOP_WAIT = 2,
    parameter int RESTARTS  = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] ratio,
    input  logic       ratio_write,
    input  logic       preset_bad,
    input  logic       saturated,
    input  logic       lost,
    input  logic       locked,
    input  logic       decision_held,
    input  logic       stopped_seen,
    input  logic       carry_request,
    input  logic       carry_applied,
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
    output logic       carrying,
    output logic       hold_gear,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {
        OFF, BIAS, CLEAR, TDC_GO, TDC_RUN, PRESET, TRIAL, WAIT, ALIGN, FIRST, TRACK, STOP, HALT, HOLD, CARRY
    } state_t;

    localparam int RESTART_BITS = $clog2(RESTARTS + 1);

    state_t     state, state_next;
    logic [5:0] count, count_next;
    logic       measured, measured_next;
    logic       retried, retried_next;
    logic       relock, relock_next;
    logic       stop_to_preset, stop_to_preset_next;
    logic [RESTART_BITS-1:0] restarts, restarts_next;
    logic       resume_align, resume_align_next;
    logic       no_decision, no_decision_next;
    logic       carried, carried_next;

    // Step through the sequence
    // A write of M before the first TDC step needs no relock, because the preset reads M anyway.
    always_comb begin
        state_next          = state;
        count_next          = count;
        measured_next       = measured;
        retried_next        = retried;
        relock_next         = relock;
        stop_to_preset_next = stop_to_preset;
        restarts_next       = locked ? '0 : restarts;
        resume_align_next   = resume_align;
        no_decision_next    = no_decision;
        carried_next        = carried;
        case (state)
            OFF: begin
                state_next     = BIAS;
                count_next     = '0;
                measured_next  = 1'b0;
                retried_next   = 1'b0;
                restarts_next  = '0;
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

            // Repeat the TDC step once for a preset whose window misses the line, then give up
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

            // Wait in HOLD while a decision waits for the ring to stop
            // The trial's go has already armed a start, so the ring may run once more on the old
            // codes. HOLD keeps go low until the held decision is taken, then repeats the trial or
            // the alignment from the new codes without a decision.
            TRIAL: begin
                no_decision_next = 1'b0;
                if (saturated)
                    state_next = HALT;
                else if (decision_held) begin
                    state_next        = HOLD;
                    resume_align_next = 1'b0;
                end else
                    state_next = WAIT;
            end
            HOLD: begin
                if (!decision_held && resume_align) begin
                    state_next       = ALIGN;
                    no_decision_next = 1'b1;
                end else if (!decision_held) begin
                    state_next       = TRIAL;
                    no_decision_next = 1'b1;
                end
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
            ALIGN: begin
                no_decision_next = 1'b0;
                if (decision_held) begin
                    state_next        = HOLD;
                    resume_align_next = 1'b1;
                end else
                    state_next = FIRST;
            end
            FIRST: begin
                state_next   = TRACK;
                carried_next = 1'b0;
            end

            // Restart from the TDC step on loss of lock, up to RESTARTS times without a lock in between
            // Each restart before the first learned bias takes a new estimate from where the word gave up.
            // A word stopped at a fine-2 end only bounds the bias, so a second estimate can be needed.
            // One more loss of lock after that means the ratio cannot be held.
            TRACK: begin
                if (lost && restarts == RESTART_BITS'(RESTARTS)) begin
                    state_next = HALT;
                end else if (lost) begin
                    state_next          = STOP;
                    count_next          = '0;
                    stop_to_preset_next = 1'b0;
                    restarts_next       = restarts + 1'b1;
                end else if (carry_request) begin
                    state_next   = CARRY;
                    carried_next = 1'b1;
                end
            end

            // Stop the ring for a carry, then make an aligned start from the carried codes
            CARRY: begin
                if (carry_applied) begin
                    state_next       = ALIGN;
                    no_decision_next = 1'b1;
                end
            end

            // Wait for the ring to stop on its count before m or the codes change
            STOP: begin
                if (count != 6'(STOP_WAIT))
                    count_next = count + 6'd1;
                if (count >= 6'(STOP_WAIT - 1) && stopped_seen && stop_to_preset)
                    state_next = PRESET;
                else if (count >= 6'(STOP_WAIT - 1) && stopped_seen)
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
            restarts_next       = '0;
            no_decision_next    = 1'b0;
            carried_next        = 1'b0;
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
            restarts       <= '0;
            resume_align   <= 1'b0;
            no_decision    <= 1'b0;
            carried        <= 1'b0;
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
            carrying       <= 1'b0;
            hold_gear      <= 1'b0;
        end else begin
            state          <= state_next;
            count          <= count_next;
            measured       <= measured_next;
            retried        <= retried_next;
            relock         <= relock_next;
            stop_to_preset <= stop_to_preset_next;
            restarts       <= restarts_next;
            resume_align   <= resume_align_next;
            no_decision    <= no_decision_next;
            carried        <= carried_next;
            bias_pd        <= state_next == OFF;
            tdc_clear      <= state_next == CLEAR;
            tdc_go         <= state_next == TDC_GO;
            go             <= state_next == TRIAL || state_next == ALIGN || state_next == FIRST
                              || state_next == TRACK;
            acq            <= state_next != FIRST && state_next != TRACK;
            track          <= state_next == TRACK;
            load_preset    <= state_next == PRESET;
            use_stored     <= state_next == PRESET && relock_next;
            decide         <= ((state_next == TRIAL && count_next != 6'd0) || state_next == ALIGN)
                              && !no_decision_next;
            load_gear      <= state_next == FIRST && !carried_next;
            update         <= state_next == TRACK;
            halted         <= state_next == HALT;
            carrying       <= state_next == CARRY;
            hold_gear      <= carried_next;

            // Change the divider's ratio only at the preset, with the ring stopped
            if (state_next == PRESET)
                m <= 3'(ratio - 4'd1);
        end
    end

    assign state_code = state;

endmodule
