// Behavioural loop around vertick_ctrl
// Included inside a bench module that declares the logic's ports as variables and nets of the same
// names. Times are in picoseconds.

    // Reference and loop figures
    localparam real REF_HALF      = 10000.0;
    localparam real COARSE_STEP   = 50.0;
    localparam real FINE1_STEP    = 8.0;
    localparam real FINE2_STEP    = 0.3;
    localparam real KICK_UNIT     = 0.075;
    localparam real START_LATENCY = 150.0;
    localparam real RETIME_DELAY  = 3000.0;
    localparam real WINDOW        = 70.0;
    localparam int  G_QUARTER     = 4;

    // Case settings
    real fixed_half = 600.0;
    real tdc_cell = 50.0;
    real detector_offset = 0.0;
    real detector_noise = 2.0;
    int  noise_seed = 1;
    int  window_seed = 1001;
    real phase_step = 0.0;

    // Take another noise seed from +seed=N
    initial
        if ($value$plusargs("seed=%d", noise_seed))
            $display("loop model: detector noise seed %0d", noise_seed);
    real ref_duty = 0.5;

    // Reference clock with a settable duty cycle, low until REF_START
`ifndef REF_START
`define REF_START 0.0
`endif
    initial begin
        ref_clk = 1'b0;
        #(`REF_START);
        forever begin
            ref_clk = 1'b1;
            #(2.0 * REF_HALF * ref_duty);
            ref_clk = 1'b0;
            #(2.0 * REF_HALF * (1.0 - ref_duty));
        end
    end

    function automatic int ones(input logic [63:0] word);
        ones = 0;
        for (int i = 0; i < 64; i++)
            ones += word[i];
    endfunction

    // Position of the one high bit, or -1 unless exactly one bit is high
    function automatic int one_hot_index(input logic [7:0] select);
        one_hot_index = -1;
        if ($countones(select) == 1 && ^select !== 1'bx)
            for (int i = 0; i < 8; i++)
                if (select[i])
                    one_hot_index = i;
    endfunction

    // Coarse code as the DCO reads it from the two one-hot ports
    int coarse;

    always_comb begin
        int group, entry;
        group = one_hot_index(coarse_group);
        entry = one_hot_index(coarse_entry);
        coarse = (group < 0 || entry < 0) ? -1 : 8 * group + entry;
    end

    // DCO model
    logic latch = 1'b0;
    logic active = 1'b0;
    logic clk_dco = 1'b1;
    logic kick;
    real  kick_delay;
    logic [2:0] count = '0;
    logic div, tc;
    event start_ring;

    function automatic real half_period();
        half_period = fixed_half + coarse * COARSE_STEP + ones({56'd0, fine1}) * FINE1_STEP
                    + ones({16'd0, fine2}) * FINE2_STEP + kick_delay;
    endfunction

    // Arm the start latch on a reference edge while go is high and the bias is up
    always @(posedge ref_clk)
        if (go && !bias_pd && !latch && !active) begin
            latch = 1'b1;
            -> start_ring;
        end

    // Run the ring until the latch clears on a falling edge in the last count
    initial forever begin
        @(start_ring);
        active = 1'b1;
        #(START_LATENCY);
        do begin
            real extra;

            // Take a pending phase step on this half period
            extra = phase_step;
            phase_step = 0.0;
            #(half_period() + extra) clk_dco = 1'b0;
            if (acq && tc)
                latch = 1'b0;
            #(half_period()) clk_dco = 1'b1;
        end while (latch);
        #1 active = 1'b0;
    end

    // Divider model: wraps on the M-th rising edge and rests in the wrap state
    always @(posedge clk_dco or negedge active)
        if (!active)
            count <= '0;
        else
            count <= (count == m) ? 3'd0 : count + 3'd1;

    assign div = count <= (m >> 1);
    assign tc  = count == m;

    // Detector model: sample div through the twin start path, then retime
    // A positive offset samples later, which reads a DCO as faster than it is.
    logic sample = 1'b0;

    always @(posedge ref_clk) begin
        real noise;
        noise = $dist_normal(noise_seed, 0, 1000) / 1000.0 * detector_noise;
        #(START_LATENCY + detector_offset + noise);
        sample = div;
    end

    // Window samplers: div already high the window before the detector's sample, or still low the window after it
    logic window_early_sample = 1'b0;
    logic window_late_sample = 1'b0;

    always @(posedge ref_clk) begin
        real noise;
        noise = $dist_normal(window_seed, 0, 1000) / 1000.0 * detector_noise;
        #(START_LATENCY + detector_offset - WINDOW + noise);
        window_early_sample = div;
    end

    always @(posedge ref_clk) begin
        real noise;
        noise = $dist_normal(window_seed, 0, 1000) / 1000.0 * detector_noise;
        #(START_LATENCY + detector_offset + WINDOW + noise);
        window_late_sample = !div;
    end

    always @(posedge ref_clk) begin
        #(RETIME_DELAY);
        early = sample;
        div_late = div;
        window_early = window_early_sample;
        window_late = window_late_sample;
    end

    assign kick = sample && track;
    assign kick_delay = kick ? kick_weight * KICK_UNIT : 0.0;

    // TDC model: one reference period in cells, with the gate delay in each lap
    real tdc_start;
    bit  tdc_running = 1'b0;

    always @(posedge ref_clk) begin
        if (tdc_clear)
            laps = '0;
        if (tdc_running) begin
            real cells, lap, rest;
            int  position;
            tdc_running = 1'b0;
            cells = ($realtime - tdc_start) / tdc_cell;
            lap = 16.0 + G_QUARTER / 4.0;
            laps = 6'($rtoi(cells / lap));
            rest = cells - laps * lap;
            position = $rtoi(rest);
            for (int i = 0; i < 8; i++)
                taps[i] = position < 8  ? (i >= position) :
                          position < 16 ? (i < position - 8) : 1'b1;
        end else if (tdc_go) begin
            tdc_running = 1'b1;
            tdc_start = $realtime;
        end
    end

    // Phase error of div against the nearest twin-delayed reference edge
    real last_sample = 0.0;
    real phase_error = 0.0;

    always @(posedge ref_clk) begin
        #(START_LATENCY);
        last_sample = $realtime;
    end

    always @(posedge div) begin
        phase_error = $realtime - last_sample;
        if (phase_error > REF_HALF)
            phase_error -= 2.0 * REF_HALF;
    end

    // Run latch retimed for the logic, high while the ring is stopped
    always @(active)
        ring_stopped = !active;
