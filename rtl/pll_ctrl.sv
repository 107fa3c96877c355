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

    logic [3:0]  state;
    logic [1:0]  gear;
    logic [2:0]  gear_select_next;
    logic [5:0]  sequencer_coarse_next;
    logic [15:0] integrator;
    logic        search_done;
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
        .band_step_load    (search_done),
        .band_step_value   (search_step),
        .state             (state),
        .gear_select_next  (gear_select_next),
        .gear              (gear),
        .lock              (lock),
        .cal_fail          (cal_fail),
        .coarse_next       (sequencer_coarse_next),
        .coarse            (coarse),
        .integrator        (integrator)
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
        .done       (search_done),
        .fail       (search_fail),
        .coarse     (search_coarse),
        .fine_value (search_fine),
        .band_step  (search_step)
    );

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    logic        take;
    logic [1:0]  hold_when;
    logic        kick;
    logic [15:0] kick_centre;
    logic [15:0] kick_last;
    logic [15:0] kick_before;
    logic [15:0] applied;
    logic [1:0][17:0] offset_when;
    logic [15:0]      span_reference;
    logic [1:0]  filter_load_when;
    logic [15:0] filter_load_value;
    logic        evaluate;
    logic        mask;
    logic        lock_clear;
    logic        loss;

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
        .shift_window      (shift_window),
        .early             (early),
        .integrator        (integrator),
        .applied           (applied),
        .offset_when       (offset_when),
        .lock              (lock),
        .loss              (loss),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .search_coarse     (search_coarse),
        .search_fine       (search_fine),
        .search_start      (search_start),
        .search_stop       (search_stop),
        .state             (state),
        .gear              (gear),
        .gear_select_next  (gear_select_next),
        .take              (take),
        .hold_when         (hold_when),
        .span_reference    (span_reference),
        .kick              (kick),
        .kick_centre       (kick_centre),
        .kick_last         (kick_last),
        .kick_before       (kick_before),
        .filter_load_when  (filter_load_when),
        .filter_load_value (filter_load_value),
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
    // Loop filter and fine lines
    // ==========================================================================

    logic [7:0]      fine;
    logic [1:0][7:0] fine_next_when;
    logic [7:0]      unused_fine;

    loop_filter filter (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .enable         (take),
        .early          (early),
        .kp             (kp),
        .ki             (ki),
        .hold_when      (hold_when),
        .kick           (kick),
        .kick_centre    (kick_centre),
        .kick_last      (kick_last),
        .kick_before    (kick_before),
        .load_when      (filter_load_when),
        .load_value     (filter_load_value),
        .integrator     (integrator),
        .applied        (applied),
        .span_reference (span_reference),
        .offset_when    (offset_when),
        .fine           (fine),
        .fine_next_when (fine_next_when)
    );

    assign unused_fine = fine;

    fine_decoder decoder (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .code_when   (fine_next_when),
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
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .clear      (lock_clear),
        .evaluate   (evaluate),
        .mask       (mask),
        .take       (take),
        .early      (early),
        .integrator (integrator),
        .edges      (edges),
        .window     (lock_window),
        .lock       (lock),
        .loss       (loss)
    );

endmodule
