// ==============================================================================
// pll_regs.sv    Control and status registers
// ==============================================================================

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        cfg_sel,
    input  logic        cfg_write,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,

    output logic        start,
    output logic        warm,
    output logic        stop,
    output logic        restart,

    output logic [5:0]  preset_coarse,
    output logic [15:0] preset_integrator,
    output logic [1:0]  preset_gear,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [7:0]  shift_window,
    output logic [9:0]  lock_window,
    output logic [15:0] band_step,
    output logic        manual_fine_on,
    output logic [7:0]  manual_fine,

    input  logic        band_step_load,
    input  logic [15:0] band_step_value,
    input  logic [3:0]  state,
    input  logic [2:0]  gear_select_next,
    input  logic [1:0]  gear,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [5:0]  coarse_next,
    output logic [5:0]  coarse,
    input  logic [15:0] integrator
);

    // ==========================================================================
    // Addresses
    // ==========================================================================

    localparam logic [3:0] ADDR_CTRL        = 4'h0;
    localparam logic [3:0] ADDR_COARSE      = 4'h1;
    localparam logic [3:0] ADDR_INTEGRATOR  = 4'h2;
    localparam logic [3:0] ADDR_GEAR        = 4'h3;
    localparam logic [3:0] ADDR_KP_HIGH     = 4'h4;
    localparam logic [3:0] ADDR_KI_HIGH     = 4'h5;
    localparam logic [3:0] ADDR_KP_LOW      = 4'h6;
    localparam logic [3:0] ADDR_KI_LOW      = 4'h7;
    localparam logic [3:0] ADDR_WINDOW      = 4'h8;
    localparam logic [3:0] ADDR_KP_MIDDLE   = 4'h9;
    localparam logic [3:0] ADDR_KI_MIDDLE   = 4'hA;
    localparam logic [3:0] ADDR_BAND_STEP   = 4'hB;
    localparam logic [3:0] ADDR_MANUAL      = 4'hC;
    localparam logic [3:0] ADDR_LOCK_WINDOW = 4'hD;
    localparam logic [3:0] ADDR_STATUS      = 4'hE;
    localparam logic [3:0] ADDR_LIVE        = 4'hF;

    // ==========================================================================
    // Writes
    // ==========================================================================

    logic        write;
    logic        enable;
    logic        warm_bit;
    logic [15:0] kp_high;
    logic [15:0] ki_high;
    logic [15:0] kp_middle;
    logic [15:0] ki_middle;
    logic [15:0] kp_low;
    logic [15:0] ki_low;
    logic        manual_coarse_on;
    logic [5:0]  manual_coarse;

    assign write = cfg_sel && cfg_write;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b0;
            warm_bit          <= 1'b0;
            preset_coarse     <= 6'd32;
            preset_integrator <= 16'h8000;
            preset_gear       <= 2'd1;
            kp_high           <= 16'h1000;
            ki_high           <= 16'h0100;
            kp_low            <= 16'h0028;
            ki_low            <= 16'h0004;
            shift_window      <= 8'd64;
            kp_middle         <= 16'h0200;
            ki_middle         <= 16'h0020;
            manual_coarse     <= 6'd32;
            manual_coarse_on  <= 1'b0;
            manual_fine_on    <= 1'b0;
            manual_fine       <= 8'd128;
            lock_window       <= 10'd256;
        end else if (write) begin
            case (cfg_addr)
                ADDR_CTRL:        {warm_bit, enable} <= cfg_wdata[1:0];
                ADDR_COARSE:      preset_coarse     <= cfg_wdata[5:0];
                ADDR_INTEGRATOR:  preset_integrator <= cfg_wdata;
                ADDR_GEAR:        preset_gear       <= cfg_wdata[1:0];
                ADDR_KP_HIGH:     kp_high           <= cfg_wdata;
                ADDR_KI_HIGH:     ki_high           <= cfg_wdata;
                ADDR_KP_LOW:      kp_low            <= cfg_wdata;
                ADDR_KI_LOW:      ki_low            <= cfg_wdata;
                ADDR_WINDOW:      shift_window      <= cfg_wdata[7:0];
                ADDR_KP_MIDDLE:   kp_middle         <= cfg_wdata;
                ADDR_KI_MIDDLE:   ki_middle         <= cfg_wdata;
                ADDR_MANUAL:      {manual_fine, manual_fine_on, manual_coarse_on, manual_coarse}
                                                    <= cfg_wdata;
                ADDR_LOCK_WINDOW: lock_window       <= cfg_wdata[9:0];
                default:          ;
            endcase
        end
    end

    // ==========================================================================
    // Gains and coarse lines
    // ==========================================================================

    // The gains of the next gear and the coarse lines are registered from the
    // values that the registers and the sequencer take on the same edge. They
    // change on the edge where a decode of the registers would, so a warm
    // start still puts its preset on the lines at the enable write, and the
    // filter's sums and the coarse ports start at flops.
    logic [15:0] writing;
    logic [6:0]  manual_next;
    logic [5:0]  coarse_chosen;
    logic [15:0] kp_high_next;
    logic [15:0] ki_high_next;
    logic [15:0] kp_middle_next;
    logic [15:0] ki_middle_next;
    logic [15:0] kp_low_next;
    logic [15:0] ki_low_next;

    assign writing        = write ? 16'd1 << cfg_addr : 16'd0;
    assign kp_high_next   = writing[ADDR_KP_HIGH]   ? cfg_wdata : kp_high;
    assign ki_high_next   = writing[ADDR_KI_HIGH]   ? cfg_wdata : ki_high;
    assign kp_middle_next = writing[ADDR_KP_MIDDLE] ? cfg_wdata : kp_middle;
    assign ki_middle_next = writing[ADDR_KI_MIDDLE] ? cfg_wdata : ki_middle;
    assign kp_low_next    = writing[ADDR_KP_LOW]    ? cfg_wdata : kp_low;
    assign ki_low_next    = writing[ADDR_KI_LOW]    ? cfg_wdata : ki_low;
    assign coarse_chosen  = manual_next[6] ? manual_next[5:0] : coarse_next;

    // Written as an if, so that an unknown port write after reset leaves the
    // stored manual setting in force, as the register itself does
    always_comb begin
        manual_next = {manual_coarse_on, manual_coarse};
        if (write && cfg_addr == ADDR_MANUAL)
            manual_next = cfg_wdata[6:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // The sequencer selects the low gear's gains outside tracking
            kp     <= 16'h0028;
            ki     <= 16'h0004;
            coarse <= 6'd32;
        end else begin
            kp     <= ({16{gear_select_next[0]}} & kp_high_next)
                    | ({16{gear_select_next[1]}} & kp_middle_next)
                    | ({16{gear_select_next[2]}} & kp_low_next);
            ki     <= ({16{gear_select_next[0]}} & ki_high_next)
                    | ({16{gear_select_next[1]}} & ki_middle_next)
                    | ({16{gear_select_next[2]}} & ki_low_next);
            coarse <= coarse_chosen;
        end
    end

    // The search's step is taken whatever the port does on that edge, since
    // a later hop relies on it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band_step <= 16'h0000;
        else if (band_step_load)
            band_step <= band_step_value;
        else if (write && cfg_addr == ADDR_BAND_STEP)
            band_step <= cfg_wdata;
    end

    // Commands act in the cycle of their write, so that a boot clock can
    // stop right after the enable write.
    logic ctrl_write;

    assign ctrl_write = write && (cfg_addr == ADDR_CTRL);
    assign start      = ctrl_write && cfg_wdata[0];
    assign warm       = ctrl_write && cfg_wdata[1];
    assign stop       = ctrl_write && !cfg_wdata[0];
    assign restart    = ctrl_write && cfg_wdata[0] && cfg_wdata[2];

    // ==========================================================================
    // Reads
    // ==========================================================================

    always_comb begin
        cfg_rdata = 16'h0000;
        if (cfg_sel) begin
            case (cfg_addr)
                ADDR_CTRL:        cfg_rdata = {14'd0, warm_bit, enable};
                ADDR_COARSE:      cfg_rdata = {10'd0, preset_coarse};
                ADDR_INTEGRATOR:  cfg_rdata = preset_integrator;
                ADDR_GEAR:        cfg_rdata = {14'd0, preset_gear};
                ADDR_KP_HIGH:     cfg_rdata = kp_high;
                ADDR_KI_HIGH:     cfg_rdata = ki_high;
                ADDR_KP_LOW:      cfg_rdata = kp_low;
                ADDR_KI_LOW:      cfg_rdata = ki_low;
                ADDR_WINDOW:      cfg_rdata = {8'd0, shift_window};
                ADDR_KP_MIDDLE:   cfg_rdata = kp_middle;
                ADDR_KI_MIDDLE:   cfg_rdata = ki_middle;
                ADDR_BAND_STEP:   cfg_rdata = band_step;
                ADDR_MANUAL:      cfg_rdata = {manual_fine, manual_fine_on, manual_coarse_on, manual_coarse};
                ADDR_LOCK_WINDOW: cfg_rdata = {6'd0, lock_window};
                ADDR_STATUS:      cfg_rdata = {2'd0, coarse, gear, cal_fail, lock, state};
                ADDR_LIVE:        cfg_rdata = integrator;
                default:          cfg_rdata = 16'h0000;
            endcase
        end
    end

endmodule
