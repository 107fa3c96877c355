// ==============================================================================
// pll_ctrl.sv    PLL logic top, warm start and gear shift
// ==============================================================================
//
// Register map (16-bit, written on a ref_clk rising edge with cfg_sel and
// cfg_write high, read back combinationally while cfg_sel is high)
//
//   addr  name         bits                                reset
//   ----  -----------  ----------------------------------  ------
//   0x0   CTRL         [0] enable, [1] warm start          0x0000
//   0x1   COARSE       [5:0] coarse preset                 0x0020
//   0x2   INTEGRATOR   [15:0] integrator preset, 8.8       0x8000
//   0x3   GEAR         [0] gear preset, 1 = high           0x0001
//   0x4   KP_HIGH      [15:0] high-gear kp, 8.8            0x1000
//   0x5   KI_HIGH      [15:0] high-gear ki, 8.8            0x0100
//   0x6   KP_LOW       [15:0] low-gear kp, 8.8             0x0028
//   0x7   KI_LOW       [15:0] low-gear ki, 8.8             0x0004
//   0x8   WINDOW       [7:0] high-gear test window, cycles 0x0040
//   0x9   CODES        [5:0] coarse, [15:8] fine           read only
//   0xA   STATE        [1:0] state, [4] gear               read only
//   0xB   LIVE_INTEG   [15:0] integrator, 8.8              read only
//
// Writing CTRL with enable and warm start set, from idle, loads COARSE,
// INTEGRATOR and GEAR and starts tracking at once. Writing enable low
// returns to idle. The cold start (band search) is not built yet, so enable
// without warm start leaves the controller idle. A WINDOW below 16 acts
// as 16. States are 0 idle, 1 high gear, 2 low gear.

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        cfg_sel,
    input  logic        cfg_write,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,

    output logic        lock,
    output logic        cal_fail,

    input  logic        early,
    input  logic        tap,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic        dco_en,
    output logic        bias_en,
    output logic        div_rst
);

    // ==========================================================================
    // Reset synchroniser
    // ==========================================================================

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ==========================================================================
    // Registers
    // ==========================================================================

    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_COARSE     = 4'h1;
    localparam logic [3:0] ADDR_INTEGRATOR = 4'h2;
    localparam logic [3:0] ADDR_GEAR       = 4'h3;
    localparam logic [3:0] ADDR_KP_HIGH    = 4'h4;
    localparam logic [3:0] ADDR_KI_HIGH    = 4'h5;
    localparam logic [3:0] ADDR_KP_LOW     = 4'h6;
    localparam logic [3:0] ADDR_KI_LOW     = 4'h7;
    localparam logic [3:0] ADDR_WINDOW     = 4'h8;
    localparam logic [3:0] ADDR_CODES      = 4'h9;
    localparam logic [3:0] ADDR_STATE      = 4'hA;
    localparam logic [3:0] ADDR_LIVE_INTEG = 4'hB;

    logic        reg_enable;
    logic        reg_warm;
    logic [5:0]  reg_coarse;
    logic [15:0] reg_integrator;
    logic        reg_gear;
    logic [15:0] reg_kp_high;
    logic [15:0] reg_ki_high;
    logic [15:0] reg_kp_low;
    logic [15:0] reg_ki_low;
    logic [7:0]  reg_window;

    logic write;

    assign write = cfg_sel && cfg_write;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_enable     <= 1'b0;
            reg_warm       <= 1'b0;
            reg_coarse     <= 6'd32;
            reg_integrator <= 16'h8000;
            reg_gear       <= 1'b1;
            reg_kp_high    <= 16'h1000;
            reg_ki_high    <= 16'h0100;
            reg_kp_low     <= 16'h0028;
            reg_ki_low     <= 16'h0004;
            reg_window     <= 8'd64;
        end else if (write) begin
            case (cfg_addr)
                ADDR_CTRL:       {reg_warm, reg_enable} <= cfg_wdata[1:0];
                ADDR_COARSE:     reg_coarse     <= cfg_wdata[5:0];
                ADDR_INTEGRATOR: reg_integrator <= cfg_wdata;
                ADDR_GEAR:       reg_gear       <= cfg_wdata[0];
                ADDR_KP_HIGH:    reg_kp_high    <= cfg_wdata;
                ADDR_KI_HIGH:    reg_ki_high    <= cfg_wdata;
                ADDR_KP_LOW:     reg_kp_low     <= cfg_wdata;
                ADDR_KI_LOW:     reg_ki_low     <= cfg_wdata;
                ADDR_WINDOW:     reg_window     <= cfg_wdata[7:0];
                default:         ;
            endcase
        end
    end

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    typedef enum logic [1:0] {
        IDLE = 2'd0,
        HIGH = 2'd1,
        LOW  = 2'd2
    } state_t;

    state_t      state;
    logic [15:0] integrator;
    logic        filter_load;
    logic [15:0] filter_load_value;

    // Start and stop commands
    logic ctrl_write;
    logic warm_start;
    logic stop;

    assign ctrl_write = write && (cfg_addr == ADDR_CTRL);
    assign warm_start = ctrl_write && cfg_wdata[0] && cfg_wdata[1] && (state == IDLE);
    assign stop       = ctrl_write && !cfg_wdata[0];

    // Run length of equal decisions
    logic [3:0] run_length;
    logic       last_decision;
    logic [3:0] run_next;
    logic       broken;

    always_comb begin
        if (run_length != 4'd0 && early == last_decision)
            run_next = (run_length == 4'd15) ? 4'd15 : run_length + 4'd1;
        else
            run_next = 4'd1;
        broken = run_next > 4'd8;
    end

    // Clean stretch and its last 16 integrator values
    logic [7:0]  window;
    logic [7:0]  clean;
    logic [7:0]  clean_next;
    logic        in_tail;
    logic [19:0] tail_sum;
    logic [19:0] tail_sum_next;
    logic        shift;

    assign window        = (reg_window < 8'd16) ? 8'd16 : reg_window;
    assign clean_next    = broken ? 8'd0 : clean + 8'd1;
    assign in_tail       = !broken && (clean_next > window - 8'd16);
    assign tail_sum_next = in_tail ? tail_sum + {4'd0, integrator} : 20'd0;
    assign shift         = (state == HIGH) && !broken && (clean_next == window);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            run_length    <= 4'd0;
            last_decision <= 1'b0;
            clean         <= 8'd0;
            tail_sum      <= 20'd0;
        end else if (stop) begin
            state         <= IDLE;
        end else if (warm_start) begin
            if (reg_gear)
                state     <= HIGH;
            else
                state     <= LOW;
            run_length    <= 4'd0;
            clean         <= 8'd0;
            tail_sum      <= 20'd0;
        end else if (state == HIGH) begin
            run_length    <= run_next;
            last_decision <= early;
            clean         <= clean_next;
            tail_sum      <= tail_sum_next;
            if (shift)
                state     <= LOW;
        end
    end

    // Filter load at warm start and at the shift
    assign filter_load       = warm_start || (shift && !stop);
    assign filter_load_value = warm_start ? reg_integrator : tail_sum_next[19:4];

    // ==========================================================================
    // Analog controls
    // ==========================================================================

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            coarse  <= 6'd32;
            dco_en  <= 1'b0;
            bias_en <= 1'b0;
            div_rst <= 1'b1;
        end else if (stop) begin
            dco_en  <= 1'b0;
            bias_en <= 1'b0;
            div_rst <= 1'b1;
        end else if (warm_start) begin
            coarse  <= reg_coarse;
            dco_en  <= 1'b1;
            bias_en <= 1'b1;
            div_rst <= 1'b0;
        end
    end

    loop_filter filter (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .enable     (state != IDLE && !stop),
        .early      (early),
        .gear       (state == HIGH),
        .kp_high    (reg_kp_high),
        .ki_high    (reg_ki_high),
        .kp_low     (reg_kp_low),
        .ki_low     (reg_ki_low),
        .load       (filter_load),
        .load_value (filter_load_value),
        .integrator (integrator),
        .fine       (fine)
    );

    // ==========================================================================
    // Status
    // ==========================================================================

    // Lock detection and calibration are not built yet, so both stay low and
    // tap (the fb_counter input) is left unconnected.
    assign lock     = 1'b0;
    assign cal_fail = 1'b0;

    logic unused_tap;
    assign unused_tap = tap;

    always_comb begin
        cfg_rdata = 16'h0000;
        if (cfg_sel) begin
            case (cfg_addr)
                ADDR_CTRL:       cfg_rdata = {14'd0, reg_warm, reg_enable};
                ADDR_COARSE:     cfg_rdata = {10'd0, reg_coarse};
                ADDR_INTEGRATOR: cfg_rdata = reg_integrator;
                ADDR_GEAR:       cfg_rdata = {15'd0, reg_gear};
                ADDR_KP_HIGH:    cfg_rdata = reg_kp_high;
                ADDR_KI_HIGH:    cfg_rdata = reg_ki_high;
                ADDR_KP_LOW:     cfg_rdata = reg_kp_low;
                ADDR_KI_LOW:     cfg_rdata = reg_ki_low;
                ADDR_WINDOW:     cfg_rdata = {8'd0, reg_window};
                ADDR_CODES:      cfg_rdata = {fine, 2'd0, coarse};
                ADDR_STATE:      cfg_rdata = {11'd0, state == HIGH, 2'd0, state};
                ADDR_LIVE_INTEG: cfg_rdata = integrator;
                default:         cfg_rdata = 16'h0000;
            endcase
        end
    end

endmodule
