// ==============================================================================
// pll_ctrl.sv    PLL logic top and analog interface
// ==============================================================================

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
    output logic [3:0]  fine_bin,
    output logic [15:1] fine_unary,
    output logic        dco_en,
    output logic        bias_en,
    output logic        div_rst,

    input  logic        amp_hi,
    input  logic        amp_lo,
    output logic [5:0]  amp,
    output logic        amp_en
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

    logic        start;
    logic        warm;
    logic        stop;
    logic        restart;
    logic [5:0]  preset_coarse;
    logic [15:0] preset_integrator;
    logic [1:0]  preset_gear;
    logic [15:0] kp;
    logic [15:0] ki;
    logic [7:0]  shift_window;
    logic [9:0]  lock_window;
    logic [15:0] band_step;
    logic        manual_fine_on;
    logic [7:0]  manual_fine;
    logic        amp_write;
    logic [5:0]  amp_written;
    logic        amp_hold;

    logic [3:0]  state;
    logic [1:0]  gear;
    logic [5:0]  sequencer_coarse_next;
    logic [15:0] integrator;
    logic        search_done;
    logic        search_step_ready;
    logic [15:0] search_step;

    pll_regs registers (
        .clk               (ref_clk),
        .rst_n             (reset_n),
        .cfg_sel           (cfg_sel),
        .cfg_write         (cfg_write),
        .cfg_addr          (cfg_addr),
        .cfg_wdata         (cfg_wdata),
        .cfg_rdata         (cfg_rdata),
        .start             (start),
        .warm              (warm),
        .stop              (stop),
        .restart           (restart),
        .preset_coarse     (preset_coarse),
        .preset_integrator (preset_integrator),
        .preset_gear       (preset_gear),
        .kp                (kp),
        .ki                (ki),
        .shift_window      (shift_window),
        .lock_window       (lock_window),
        .band_step         (band_step),
        .manual_fine_on    (manual_fine_on),
        .manual_fine       (manual_fine),
        .amp_write         (amp_write),
        .amp_written       (amp_written),
        .amp_hold          (amp_hold),
        .band_step_load    (search_step_ready),
        .band_step_value   (search_step),
        .state             (state),
        .gear              (gear),
        .lock              (lock),
        .cal_fail          (cal_fail),
        .coarse_next       (sequencer_coarse_next),
        .coarse            (coarse),
        .integrator        (integrator),
        .amp               (amp)
    );

    // ==========================================================================
    // Tap counter and band search
    // ==========================================================================

    logic [2:0]  edges;
    logic        search_start;
    logic        search_stop;
    logic        search_fail;
    logic [5:0]  search_coarse;
    logic [15:0] search_fine;
    logic        search_again;
    logic        search_hold;
    logic        count_end;
    logic        finishing;

    fb_counter counter (
        .ref_clk (ref_clk),
        .reset_n (reset_n),
        .rst_n   (rst_n),
        .tap     (tap),
        .edges   (edges)
    );

    band_search search (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .start      (search_start),
        .stop       (search_stop),
        .edges      (edges),
        .again      (search_again),
        .hold       (search_hold),
        .count_end  (count_end),
        .finishing  (finishing),
        .done       (search_done),
        .fail       (search_fail),
        .coarse     (search_coarse),
        .fine_value      (search_fine),
        .band_step_ready (search_step_ready),
        .band_step       (search_step)
    );

    // ==========================================================================
    // Decision of the last edge
    // ==========================================================================

    // Only the filter and the fine lines take early in the cycle that it
    // arrives. Every other test reads it from this flop a cycle later.
    logic took;
    logic early_q;
    logic take;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            took    <= 1'b0;
            early_q <= 1'b0;
        end else begin
            took    <= take;
            early_q <= early;
        end
    end

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    logic        hold;
    logic        load;
    logic        kick;
    logic [15:0] load_value;
    logic        evaluate;
    logic        mask;
    logic        lock_clear;
    logic        loss;
    logic        window_end;
    logic        balanced;
    logic        still;
    logic        counted;
    logic [10:0] run;
    logic [15:0] window_value;
    logic        window_valid;
    logic        amp_done;
    logic        amp_railed;
    logic        amp_dead;
    logic        amp_below;
    logic        amp_centre;
    logic        amp_begin;
    logic        amp_walking;
    logic        amp_searching;
    logic        amp_tick;
    logic        amp_guard;

    pll_sequencer sequencer (
        .clk               (ref_clk),
        .rst_n             (reset_n),
        .start             (start),
        .warm              (warm),
        .stop              (stop),
        .restart           (restart),
        .preset_coarse     (preset_coarse),
        .preset_integrator (preset_integrator),
        .preset_gear       (preset_gear),
        .band_step         (band_step),
        .kp                (kp),
        .took              (took),
        .early_q           (early_q),
        .integrator        (integrator),
        .lock              (lock),
        .loss              (loss),
        .window_end        (window_end),
        .balanced          (balanced),
        .still             (still),
        .counted_out       (counted),
        .run               (run),
        .window_value      (window_value),
        .window_valid      (window_valid),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .search_coarse     (search_coarse),
        .search_fine       (search_fine),
        .search_start      (search_start),
        .search_stop       (search_stop),
        .amp_done          (amp_done),
        .amp_railed        (amp_railed),
        .amp_dead          (amp_dead),
        .amp_below         (amp_below),
        .amp_centre        (amp_centre),
        .amp_begin         (amp_begin),
        .amp_walking       (amp_walking),
        .amp_searching     (amp_searching),
        .amp_tick          (amp_tick),
        .amp_guard         (amp_guard),
        .state             (state),
        .gear              (gear),
        .take              (take),
        .hold              (hold),
        .load              (load),
        .kick              (kick),
        .load_value        (load_value),
        .evaluate          (evaluate),
        .mask              (mask),
        .lock_clear        (lock_clear),
        .coarse_next       (sequencer_coarse_next),
        .dco_en            (dco_en),
        .bias_en           (bias_en),
        .div_rst           (div_rst),
        .cal_fail          (cal_fail)
    );

    // ==========================================================================
    // Tail DAC
    // ==========================================================================

    // amp_det stays on with the DCO, so its tank load is the same in
    // calibration and in lock
    assign amp_en = dco_en;

    amp_control amplitude (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .amp_hi     (amp_hi),
        .amp_lo     (amp_lo),
        .write      (amp_write),
        .write_code (amp_written),
        .hold       (amp_hold),
        .centre     (amp_centre),
        .begin_walk (amp_begin),
        .walking    (amp_walking),
        .searching  (amp_searching),
        .tick       (amp_tick),
        .count_end  (count_end),
        .finishing  (finishing),
        .guard      (amp_guard),
        .code       (amp),
        .below      (amp_below),
        .done       (amp_done),
        .railed     (amp_railed),
        .dead       (amp_dead),
        .again      (search_again),
        .trimming   (search_hold)
    );

    // ==========================================================================
    // Loop filter and fine lines
    // ==========================================================================

    logic [7:0] code_up;
    logic [7:0] code_down;

    loop_filter filter (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .enable     (take),
        .early      (early),
        .kp         (kp),
        .ki         (ki),
        .hold       (hold),
        .load       (load),
        .kick       (kick),
        .load_value (load_value),
        .integrator (integrator),
        .code_up    (code_up),
        .code_down  (code_down)
    );

    fine_decoder decoder (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .enable      (take || load),
        .code_up     (code_up),
        .code_down   (code_down),
        .early       (early),
        .manual_on   (manual_fine_on),
        .manual_code (manual_fine),
        .fine_bin    (fine_bin),
        .fine_unary  (fine_unary)
    );

    // ==========================================================================
    // Lock
    // ==========================================================================

    lock_detector detector (
        .clk          (ref_clk),
        .rst_n        (reset_n),
        .clear        (lock_clear),
        .high         (state == 4'd5),
        .evaluate     (evaluate),
        .mask         (mask),
        .took         (took),
        .early_q      (early_q),
        .counted      (counted),
        .run          (run),
        .value        (window_value),
        .value_valid  (window_valid),
        .edges        (edges),
        .shift_window (shift_window),
        .lock_window  (lock_window),
        .window_end   (window_end),
        .balanced     (balanced),
        .still        (still),
        .lock         (lock),
        .loss         (loss)
    );

endmodule
