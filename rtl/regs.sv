// Register block
module regs #(
    parameter int RATIO_RESET        = 8,
    parameter int K_RESET            = 12,
    parameter int G_RESET            = 6,
    parameter int FLOOR_RESET        = 1,
    parameter int CEILING_RESET      = 4,
    parameter int KICK_RESET         = 31,
    parameter int KICK_UNITS_RESET   = 4,
    parameter int LOCK_WINDOW_RESET  = 16,
    parameter int LOCK_POINT_RESET   = 0,
    parameter int FINE1_STEP_RESET   = 20,
    parameter int LOCK_DRIFT_RESET   = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // Settings
    output logic [3:0] ratio,
    output logic [5:0] k_offset,
    output logic [5:0] g_quarter,
    output logic [2:0] gear_floor,
    output logic [2:0] gear_ceiling,
    output logic [4:0] kick_ceiling,
    output logic [4:0] kick_per_code,
    output logic [5:0] lock_window,
    output logic signed [7:0] lock_point,
    output logic [5:0] fine1_step,
    output logic [5:0] lock_drift,
    output logic [7:0] coarse_step_estimate,
    output logic       ratio_write,

    // Read-only values
    input  logic [7:0] learned_bias,
    input  logic [7:0] coarse_step,
    input  logic       lock,
    input  logic       lol,
    input  logic       unreachable,
    input  logic [5:0] coarse_code,
    input  logic [3:0] fine1_count,
    input  logic [5:0] fine2_count,
    input  logic [2:0] gear_level,
    input  logic [3:0] state
);

    // Register map
    localparam logic [4:0] RATIO        = 5'd0;
    localparam logic [4:0] K_OFFSET     = 5'd1;
    localparam logic [4:0] G_QUARTER    = 5'd2;
    localparam logic [4:0] FLOOR        = 5'd3;
    localparam logic [4:0] CEILING      = 5'd4;
    localparam logic [4:0] KICK         = 5'd5;
    localparam logic [4:0] BIAS         = 5'd6;
    localparam logic [4:0] STATUS       = 5'd7;
    localparam logic [4:0] COARSE_STEP  = 5'd8;
    localparam logic [4:0] LOCK_WINDOW  = 5'd9;
    localparam logic [4:0] COARSE_CODE  = 5'd10;
    localparam logic [4:0] FINE1_COUNT  = 5'd11;
    localparam logic [4:0] FINE2_COUNT  = 5'd12;
    localparam logic [4:0] GEAR_LEVEL   = 5'd13;
    localparam logic [4:0] STATE        = 5'd14;
    localparam logic [4:0] KICK_UNITS   = 5'd15;
    localparam logic [4:0] LOCK_POINT   = 5'd16;
    localparam logic [4:0] FINE1_STEP   = 5'd17;
    localparam logic [4:0] LOCK_DRIFT   = 5'd18;

    logic error;
    logic valid;

    // Check a write against its register's range
    // A write outside the range is refused and sets the error bit. Read-only registers ignore writes.
    always_comb begin
        case (reg_addr)
            RATIO:       valid = reg_wdata >= 8'd4 && reg_wdata <= 8'd8;
            K_OFFSET,
            G_QUARTER:   valid = reg_wdata <= 8'd63;
            FLOOR,
            CEILING:     valid = reg_wdata <= 8'd5;
            KICK:        valid = reg_wdata <= 8'd31;
            KICK_UNITS:  valid = reg_wdata == 8'd0 || reg_wdata == 8'd1 || reg_wdata == 8'd2
                                 || reg_wdata == 8'd4 || reg_wdata == 8'd8 || reg_wdata == 8'd16;
            LOCK_WINDOW: valid = reg_wdata >= 8'd4 && reg_wdata <= 8'd63;
            FINE1_STEP:  valid = reg_wdata >= 8'd1 && reg_wdata <= 8'd48;
            LOCK_DRIFT:  valid = reg_wdata >= 8'd1 && reg_wdata <= 8'd63;
            default:     valid = 1'b1;
        endcase
    end

    // Tell the sequencer of a valid write of M at the edge that takes it
    assign ratio_write = reg_we && reg_addr == RATIO && valid;

    // Write on the rising reference edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio          <= 4'(RATIO_RESET);
            k_offset       <= 6'(K_RESET);
            g_quarter      <= 6'(G_RESET);
            gear_floor     <= 3'(FLOOR_RESET);
            gear_ceiling   <= 3'(CEILING_RESET);
            kick_ceiling   <= 5'(KICK_RESET);
            kick_per_code  <= 5'(KICK_UNITS_RESET);
            lock_window    <= 6'(LOCK_WINDOW_RESET);
            lock_point     <= 8'(LOCK_POINT_RESET);
            fine1_step     <= 6'(FINE1_STEP_RESET);
            lock_drift     <= 6'(LOCK_DRIFT_RESET);
            coarse_step_estimate <= '0;
            error          <= 1'b0;
        end else begin
            if (reg_we && !valid)
                error <= 1'b1;
            else if (reg_we) begin
                case (reg_addr)
                    RATIO:       ratio          <= reg_wdata[3:0];
                    K_OFFSET:    k_offset       <= reg_wdata[5:0];
                    G_QUARTER:   g_quarter      <= reg_wdata[5:0];
                    FLOOR:       gear_floor     <= reg_wdata[2:0];
                    CEILING:     gear_ceiling   <= reg_wdata[2:0];
                    KICK:        kick_ceiling   <= reg_wdata[4:0];
                    KICK_UNITS:  kick_per_code  <= reg_wdata[4:0];
                    LOCK_WINDOW: lock_window    <= reg_wdata[5:0];
                    LOCK_POINT:  lock_point     <= reg_wdata;
                    FINE1_STEP:  fine1_step     <= reg_wdata[5:0];
                    LOCK_DRIFT:  lock_drift     <= reg_wdata[5:0];
                    COARSE_STEP: coarse_step_estimate <= reg_wdata;
                    STATUS:
                        if (reg_wdata[4])
                            error <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // Read combinationally
    always_comb begin
        case (reg_addr)
            RATIO:       reg_rdata = {4'd0, ratio};
            K_OFFSET:    reg_rdata = {2'd0, k_offset};
            G_QUARTER:   reg_rdata = {2'd0, g_quarter};
            FLOOR:       reg_rdata = {5'd0, gear_floor};
            CEILING:     reg_rdata = {5'd0, gear_ceiling};
            KICK:        reg_rdata = {3'd0, kick_ceiling};
            BIAS:        reg_rdata = learned_bias;
            STATUS:      reg_rdata = {3'd0, error, 1'b0, unreachable, lol, lock};
            COARSE_STEP: reg_rdata = coarse_step;
            FINE1_COUNT: reg_rdata = {4'd0, fine1_count};
            LOCK_WINDOW: reg_rdata = {2'd0, lock_window};
            COARSE_CODE: reg_rdata = {2'd0, coarse_code};
            FINE2_COUNT: reg_rdata = {2'd0, fine2_count};
            GEAR_LEVEL:  reg_rdata = {5'd0, gear_level};
            STATE:       reg_rdata = {4'd0, state};
            KICK_UNITS:  reg_rdata = {3'd0, kick_per_code};
            LOCK_POINT:  reg_rdata = lock_point;
            FINE1_STEP:  reg_rdata = {2'd0, fine1_step};
            LOCK_DRIFT:  reg_rdata = {2'd0, lock_drift};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
