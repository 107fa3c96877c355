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
    output logic        amp_write,
    output logic [5:0]  amp_written,
    output logic        amp_hold,

    input  logic        band_step_load,
    input  logic [15:0] band_step_value,
    input  logic [3:0]  state,
    input  logic [1:0]  gear,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [5:0]  coarse_next,
    output logic [5:0]  coarse,
    input  logic [15:0] integrator,
    input  logic [5:0]  amp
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

    localparam logic [1:0] GEAR_HIGH   = 2'd1;
    localparam logic [1:0] GEAR_MIDDLE = 2'd2;

    // ==========================================================================
    // Writes
    // ==========================================================================

    // A gain is a 3-bit mantissa and a 4-bit shift, written as {shift, 0,
    // mantissa}: the gain is mantissa x 2^shift in 1/256 code, so a mantissa
    // with shift 0 reads as the same 8.8 value. An integral gain is a power
    // of two, its mantissa fixed at 1.
    logic        write;
    logic        enable;
    logic        warm_bit;
    logic [6:0]  kp_high;
    logic [3:0]  ki_high;
    logic [6:0]  kp_middle;
    logic [3:0]  ki_middle;
    logic [6:0]  kp_low;
    logic [3:0]  ki_low;
    logic        manual_coarse_on;
    logic [5:0]  manual_coarse;
    logic [6:0]  gain_written;

    assign write        = cfg_sel && cfg_write;
    assign gain_written = {cfg_wdata[7:4], cfg_wdata[2:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b0;
            warm_bit          <= 1'b0;
            preset_coarse     <= 6'd32;
            preset_integrator <= 16'h8000;
            preset_gear       <= 2'd1;
            kp_high           <= 7'h61;
            ki_high           <= 4'd8;
            kp_middle         <= 7'h49;
            ki_middle         <= 4'd5;
            kp_low            <= 7'h1D;
            ki_low            <= 4'd2;
            shift_window      <= 8'd64;
            manual_coarse     <= 6'd32;
            manual_coarse_on  <= 1'b0;
            manual_fine_on    <= 1'b0;
            manual_fine       <= 8'd128;
            lock_window       <= 10'd256;
            amp_hold          <= 1'b0;
        end else if (write) begin
            case (cfg_addr)
                ADDR_CTRL:        {warm_bit, enable} <= cfg_wdata[1:0];
                ADDR_COARSE:      {amp_hold, preset_coarse} <= {cfg_wdata[14], cfg_wdata[5:0]};
                ADDR_INTEGRATOR:  preset_integrator <= cfg_wdata;
                ADDR_GEAR:        preset_gear       <= cfg_wdata[1:0];
                ADDR_KP_HIGH:     kp_high           <= gain_written;
                ADDR_KI_HIGH:     ki_high           <= cfg_wdata[7:4];
                ADDR_KP_LOW:      kp_low            <= gain_written;
                ADDR_KI_LOW:      ki_low            <= cfg_wdata[7:4];
                ADDR_WINDOW:      shift_window      <= cfg_wdata[7:0];
                ADDR_KP_MIDDLE:   kp_middle         <= gain_written;
                ADDR_KI_MIDDLE:   ki_middle         <= cfg_wdata[7:4];
                ADDR_MANUAL:      {manual_fine, manual_fine_on, manual_coarse_on, manual_coarse}
                                                    <= cfg_wdata;
                ADDR_LOCK_WINDOW: lock_window       <= cfg_wdata[9:0];
                default:          ;
            endcase
        end
    end

    // ==========================================================================
    // Gains of the present gear
    // ==========================================================================

    // The gear is a flop, so the gains settle early in the period and stay off
    // the path from early
    function automatic logic [15:0] gain(input logic [6:0] code);
        return 16'({13'd0, code[2:0]} << code[6:3]);
    endfunction

    logic [6:0] kp_code;
    logic [3:0] ki_code;

    always_comb begin
        case (gear)
            GEAR_HIGH:   begin kp_code = kp_high;   ki_code = ki_high;   end
            GEAR_MIDDLE: begin kp_code = kp_middle; ki_code = ki_middle; end
            default:     begin kp_code = kp_low;    ki_code = ki_low;    end
        endcase
    end

    assign kp = gain(kp_code);
    assign ki = gain({ki_code, 3'd1});

    // ==========================================================================
    // Coarse lines
    // ==========================================================================

    // Written as an if, so that an unknown port write after reset leaves the
    // stored manual setting in force, as the register itself does
    logic [6:0] manual_next;

    always_comb begin
        manual_next = {manual_coarse_on, manual_coarse};
        if (write && cfg_addr == ADDR_MANUAL)
            manual_next = cfg_wdata[6:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            coarse <= 6'd32;
        else
            coarse <= manual_next[6] ? manual_next[5:0] : coarse_next;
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

    // The DAC code itself is the amplitude field, kept in amp_control, so a
    // write loads the code on the DAC and a read returns it. A warm start
    // keeps it, and the hold bit stops every amplitude step.
    assign amp_write   = write && (cfg_addr == ADDR_COARSE);
    assign amp_written = cfg_wdata[13:8];

    // ==========================================================================
    // Reads
    // ==========================================================================

    function automatic logic [15:0] gain_read(input logic [6:0] code);
        return {8'd0, code[6:3], 1'b0, code[2:0]};
    endfunction

    always_comb begin
        cfg_rdata = 16'h0000;
        if (cfg_sel) begin
            case (cfg_addr)
                ADDR_CTRL:        cfg_rdata = {14'd0, warm_bit, enable};
                ADDR_COARSE:      cfg_rdata = {1'b0, amp_hold, amp, 2'd0, preset_coarse};
                ADDR_INTEGRATOR:  cfg_rdata = preset_integrator;
                ADDR_GEAR:        cfg_rdata = {14'd0, preset_gear};
                ADDR_KP_HIGH:     cfg_rdata = gain_read(kp_high);
                ADDR_KI_HIGH:     cfg_rdata = gain_read({ki_high, 3'd1});
                ADDR_KP_LOW:      cfg_rdata = gain_read(kp_low);
                ADDR_KI_LOW:      cfg_rdata = gain_read({ki_low, 3'd1});
                ADDR_WINDOW:      cfg_rdata = {8'd0, shift_window};
                ADDR_KP_MIDDLE:   cfg_rdata = gain_read(kp_middle);
                ADDR_KI_MIDDLE:   cfg_rdata = gain_read({ki_middle, 3'd1});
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
