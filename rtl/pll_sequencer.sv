// ==============================================================================
// pll_sequencer.sv    Start-up, amplitude steps, gear shift, band hop and restart
// ==============================================================================

module pll_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        warm,
    input  logic        stop,
    input  logic        restart,
    input  logic [5:0]  preset_coarse,
    input  logic [15:0] preset_integrator,
    input  logic [1:0]  preset_gear,
    input  logic [15:0] band_step,
    input  logic [15:0] kp,

    input  logic        took,
    input  logic        early_q,
    input  logic [15:0] integrator,
    input  logic        lock,
    input  logic        loss,
    input  logic        window_end,
    input  logic        balanced,
    input  logic        still,
    output logic        counted_out,
    output logic [10:0] run,
    output logic [15:0] window_value,
    output logic        window_valid,

    input  logic        search_done,
    input  logic        search_fail,
    input  logic [5:0]  search_coarse,
    input  logic [15:0] search_fine,
    output logic        search_start,
    output logic        search_stop,

    input  logic        amp_done,
    input  logic        amp_railed,
    input  logic        amp_dead,
    input  logic        amp_below,
    output logic        amp_centre,
    output logic        amp_begin,
    output logic        amp_walking,
    output logic        amp_searching,
    output logic        amp_tick,
    output logic        amp_guard,

    output logic [3:0]  state,
    output logic [1:0]  gear,
    output logic        take,
    output logic        hold,
    output logic        load,
    output logic        kick,
    output logic [15:0] load_value,
    output logic        evaluate,
    output logic        mask,
    output logic        lock_clear,

    output logic [5:0]  coarse_next,
    output logic        dco_en,
    output logic        bias_en,
    output logic        div_rst,
    output logic        cal_fail
);

    // ==========================================================================
    // States and constants
    // ==========================================================================

    localparam logic [3:0] IDLE         = 4'd0;
    localparam logic [3:0] BIAS         = 4'd1;
    localparam logic [3:0] DCO          = 4'd2;
    localparam logic [3:0] SEARCH       = 4'd3;
    localparam logic [3:0] ALIGN        = 4'd4;
    localparam logic [3:0] HIGH         = 4'd5;
    localparam logic [3:0] MIDDLE       = 4'd6;
    localparam logic [3:0] LOW          = 4'd7;
    localparam logic [3:0] HOP          = 4'd8;
    localparam logic [3:0] FAIL         = 4'd9;
    localparam logic [3:0] OUT_OF_REACH = 4'd10;
    localparam logic [3:0] AMPLITUDE    = 4'd11;
    localparam logic [3:0] AMP_FAIL     = 4'd12;
    localparam logic [3:0] TANK_DEAD    = 4'd13;

    localparam logic [1:0] GEAR_HIGH   = 2'd1;
    localparam logic [1:0] GEAR_MIDDLE = 2'd2;
    localparam logic [1:0] GEAR_LOW    = 2'd3;

    localparam logic [6:0] BIAS_CYCLES     = 7'd64;
    localparam logic [6:0] DCO_CYCLES      = 7'd32;
    localparam logic [6:0] ALIGN_CYCLES    = 7'd2;
    localparam logic [6:0] HOP_CYCLES      = 7'd64;
    localparam logic [6:0] MIDDLE_SHORTEST = 7'd8;
    localparam logic [6:0] MIDDLE_LONGEST  = 7'd127;
    localparam logic [3:0] RUN_LIMIT       = 4'd8;
    localparam logic [10:0] HOLD_LONGEST   = 11'd16;
    localparam logic [7:0]  EDGE_LOW       = 8'd8;
    localparam logic [7:0]  EDGE_HIGH      = 8'd248;
    localparam logic [7:0]  REACH_CYCLES   = 8'd255;
    localparam logic [3:0]  STUCK_WRAPS    = 4'd15;

    localparam logic [4:0]  SPAN_SHORTEST  = 5'd16;
    localparam logic [4:0]  SPAN_LONG      = 5'd24;

    logic [6:0] timer;
    logic [3:0] state_next;
    logic [5:0] coarse;
    logic       first;
    logic       hopped;
    logic       hop_go;
    logic       hop_go_down;

    logic       tracking;
    logic       holding;
    logic       trusted;

    assign tracking = (state == HIGH) || (state == MIDDLE) || (state == LOW) || (state == HOP);
    assign take     = tracking && !first;
    assign evaluate = (state == LOW);
    assign mask     = hopped;

    function automatic logic [1:0] gear_of(input logic [3:0] phase);
        case (phase)
            HIGH, HOP: gear_of = GEAR_HIGH;
            MIDDLE:    gear_of = GEAR_MIDDLE;
            LOW:       gear_of = GEAR_LOW;
            default:   gear_of = 2'd0;
        endcase
    endfunction

    // ==========================================================================
    // Decision runs and limit-cycle centre
    // ==========================================================================

    // Every test below reads the decision of the last edge (early_q), one
    // cycle after the filter acted on it, so early reaches the filter alone.
    logic [10:0] run_next;
    logic        last_early;
    logic        flip;

    assign run_next = (run != 11'd0 && early_q == last_early) ?
                      ((run == 11'd1024) ? 11'd1024 : run + 11'd1) : 11'd1;
    assign flip     = took && (run != 11'd0) && (early_q != last_early);

    // A change of decision finds the integrator at a peak or a trough of its
    // limit cycle, one integral step past it, and the mean of the two is the
    // static code within ki/2. A mean of the applied code over part of a cycle
    // can be a whole code off.
    logic [15:0] peak;
    logic [15:0] trough;
    logic        peak_valid;
    logic        trough_valid;
    logic [16:0] last_sum;
    logic [15:0] centre_last;
    logic        centre_ready;
    logic [16:0] centre_sum;
    logic [15:0] centre_now;
    logic        centre_now_valid;
    logic        centre_valid;

    assign last_sum     = {1'b0, peak} + {1'b0, trough};
    assign centre_last  = 16'(last_sum >> 1);
    assign centre_ready = peak_valid && trough_valid;
    assign centre_sum   = {1'b0, integrator} + {1'b0, last_early ? trough : peak};
    assign centre_now       = 16'(centre_sum >> 1);
    assign centre_now_valid = last_early ? trough_valid : peak_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            centre_valid <= 1'b0;
        else
            centre_valid <= centre_now_valid;
    end

    // ==========================================================================
    // High-gear shift test
    // ==========================================================================

    // The window itself is kept by lock_detector, which also runs the
    // low-gear lock test with it.
    logic        turned;
    logic        counted;
    logic        long_run;
    logic        window_full;
    logic        window_pass;
    logic        ready;

    // The pull-in run before the first change of decision is one-sided by
    // design, so the balance and run tests count only the decisions after it.
    // Movement is taken between limit-cycle centres, which the high-gear
    // swing of the integrator (4 codes peak to peak) leaves alone.
    assign counted      = turned || flip;
    assign counted_out  = (state == HIGH) ? counted : 1'b1;
    assign window_full  = window_end && (state == HIGH);
    assign window_value = (state == HIGH) ? centre_last : integrator;
    assign window_valid = (state == HIGH) ? centre_ready : 1'b1;

    // An integrator held through the window has not moved
    assign window_pass = window_full && balanced && !long_run && (run_next <= {7'd0, RUN_LIMIT})
                      && (holding || still);

    // ==========================================================================
    // Middle-gear mean over a whole limit cycle
    // ==========================================================================

    // The mean applied code between two changes of decision of the same kind
    // is the static code within one middle-gear phase step over the span
    // (2/N code). The applied code of the last edge is the integrator plus or
    // minus kp. Terms are kept in 1/32 code against the integrator at the
    // opening change, and a span over 30 decisions or a term beyond 16 codes
    // gives no estimate. The span is shorter only after a high gear that held
    // a warm-start preset, since detector jitter blurs its ends by about one
    // decision.
    logic [15:0]        centre_hold;
    logic               dividing;
    logic               estimate_ok;
    logic signed [17:0] term_wide;
    logic signed [9:0]  term;
    logic [2:0]         unused_term;
    logic               term_fits;
    logic               clean;
    logic [4:0]         span;
    logic               span_open;
    logic               span_kind;
    logic               span_fault;
    logic [4:0]         span_length;
    logic signed [14:0] span_sum;
    logic               span_closes;
    logic               span_opens;
    logic [13:0]        span_size;

    assign term_wide    = early_q ? $signed({2'b00, integrator}) - $signed({2'b00, centre_hold}) + $signed({2'b00, kp})
                                  : $signed({2'b00, integrator}) - $signed({2'b00, centre_hold}) - $signed({2'b00, kp});
    assign term_fits    = (term_wide[17:12] == 6'b000000) || (term_wide[17:12] == 6'b111111);
    assign term         = term_wide[12:3];
    assign unused_term  = term_wide[2:0];
    assign clean        = timer >= 7'd2;
    assign span         = trusted ? SPAN_SHORTEST : SPAN_LONG;
    assign span_closes  = span_open && flip && (early_q == span_kind) && (span_length >= span);
    assign span_opens   = (state == MIDDLE) && !span_open && !dividing && !estimate_ok && flip && clean;
    assign span_size    = span_sum[14] ? 14'(-span_sum) : 14'(span_sum);

    // The sum over the span is divided by its length one quotient bit a
    // cycle, in 1/32 code up to 4 codes from the reference (1 code after a
    // held preset), so the estimate lands 7 (5) cycles after the span closes
    // and the gear changes at the next change of decision.
    logic [2:0]  quotient_bit;
    logic        negative;
    logic [5:0]  quotient;
    logic [13:0] trial;
    logic        fits_bit;
    logic [15:0] offset;
    logic [15:0] estimate;
    logic        last_bit;

    assign trial    = 14'({9'd0, span_length} << quotient_bit);
    assign fits_bit = span_sum[13:0] >= trial;
    assign last_bit = dividing && (quotient_bit == 3'd0);
    assign offset   = {6'd0, quotient, fits_bit, 3'd0};
    assign estimate = negative ? centre_hold - offset : centre_hold + offset;

    // ==========================================================================
    // Gear changes
    // ==========================================================================

    // A gear change comes half a run after a change of decision, when the
    // phase is back near the balance point. A change due on the next edge
    // takes half a proportional step of the old gear towards it, which spares
    // the new gear most of its pull-in.
    logic        pending;
    logic [2:0]  countdown;
    logic        arm;
    logic [2:0]  wait_cycles;
    logic        change;
    logic        shift;
    logic        middle_done;
    logic        landing;
    logic        stale;

    assign arm         = take && !pending && flip
                      && (((state == HIGH) && centre_valid && (window_pass || ready))
                          || ((state == MIDDLE) && estimate_ok && (timer + 7'd1 >= MIDDLE_SHORTEST)));
    assign wait_cycles = (state == MIDDLE) ? 3'd0 : (run[10:4] != 7'd0) ? 3'd7 : run[3:1];
    assign change      = take && !hop_go && ((arm && wait_cycles <= 3'd1) || (pending && countdown <= 3'd1));
    assign kick        = change && arm;
    assign shift       = (state == HIGH) && change;

    // A middle gear whose phase has not turned within the hold found the code
    // more than kp off, so high gear takes over again with its integrator free.
    assign stale       = took && (state == MIDDLE) && holding && (run == HOLD_LONGEST - 11'd1) && !flip;
    assign middle_done = take && (state == MIDDLE) && (change || timer + 7'd1 >= MIDDLE_LONGEST) && !stale;
    assign landing     = change && !stale;

    // ==========================================================================
    // Phase pull-in
    // ==========================================================================

    // A warm start and every entry to middle gear leave a phase error that the
    // proportional path pulls in alone, with the integrator held. Middle gear
    // holds until its first change of decision. High gear after a warm start
    // holds its preset while the windows pass, because its own limit-cycle
    // centre is up to 2 codes off, and frees the integrator at a failing
    // window. Either hold ends after 16 decisions without a change, in case
    // the code is off by more than kp and the phase never turns. The hold
    // lets go one decision after the change that ends it.
    assign hold = holding && ((state == HIGH) || (state == MIDDLE && !flip));

    // ==========================================================================
    // Out of reach
    // ==========================================================================

    // A cycle away from the end takes one off the end count rather than
    // clearing it, because high gear leaves the end for a few cycles at each
    // slip. A target far beyond the band makes it slip so often that the code
    // never stays there, so high gear without lock is timed as well and acts
    // towards the half of the range that the code is in. Neither acts on the
    // edge of a gear change, whose kick the filter cannot take with a hop.
    logic        at_bottom;
    logic        at_top;
    logic [7:0]  reach_count;
    logic        reach_top;
    logic [3:0]  stuck_count;
    logic        due;
    logic        settled;
    logic        hop_down;
    logic        hop_up;
    logic        hopped_down;
    logic        hopped_up;
    logic        restarted;
    logic        recover;
    logic        give_up;

    assign at_bottom = integrator[15:8] < EDGE_LOW;
    assign at_top    = integrator[15:8] >= EDGE_HIGH;
    assign settled   = lock && (state == LOW);
    assign due       = (((reach_count == REACH_CYCLES) && (at_bottom || at_top) && (at_top == reach_top)
                         && ((state == HIGH) || (state == LOW && !lock)))
                        || ((stuck_count == STUCK_WRAPS) && (state == HIGH)))
                    && !change && !loss;
    assign recover   = due && !hop_down && !hop_up && !restarted;
    assign give_up   = due && !hop_down && !hop_up && restarted;

    // Time at an end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reach_count <= 8'd0;
            reach_top   <= 1'b0;
        end else if (!tracking || settled || due || ((at_bottom || at_top) && at_top != reach_top)) begin
            reach_count <= 8'd0;
            reach_top   <= at_top;
        end else if (state == MIDDLE) begin
            reach_count <= reach_count;
        end else if (at_bottom || at_top) begin
            reach_count <= (reach_count == REACH_CYCLES) ? REACH_CYCLES : reach_count + 8'd1;
        end else if (reach_count != 8'd0) begin
            reach_count <= reach_count - 8'd1;
        end
    end

    // High gear without lock, timed in wraps of the timer (128 cycles)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stuck_count <= 4'd0;
        else if (!tracking || settled || due)
            stuck_count <= 4'd0;
        else if (take && state == HIGH && timer == 7'd127 && stuck_count != STUCK_WRAPS)
            stuck_count <= stuck_count + 4'd1;
    end

    // Hops and restarts without lock between them
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hopped_down <= 1'b0;
            hopped_up   <= 1'b0;
            restarted   <= 1'b0;
        end else if (stop || restart || (start && state == IDLE) || settled) begin
            hopped_down <= 1'b0;
            hopped_up   <= 1'b0;
            restarted   <= 1'b0;
        end else if (recover) begin
            hopped_down <= 1'b0;
            hopped_up   <= 1'b0;
            restarted   <= 1'b1;
        end else if (due) begin
            hopped_down <= hopped_down || hop_down;
            hopped_up   <= hopped_up || hop_up;
        end
    end

    // ==========================================================================
    // Band hop
    // ==========================================================================

    logic [16:0] raised;
    logic [16:0] lowered;

    // A hop is decided a cycle ahead, with its integrator held in
    // centre_hold, and the coarse step and the load land on the same edge.
    assign hop_down = ((settled && at_bottom) || (due && !integrator[15] && !hopped_down))
                   && (coarse != 6'd0) && (band_step != 16'd0) && !hop_go;
    assign hop_up   = ((settled && at_top) || (due && integrator[15] && !hopped_up))
                   && (coarse != 6'd63) && (band_step != 16'd0) && !hop_go;
    assign raised   = {1'b0, integrator} + {1'b0, band_step};
    assign lowered  = {1'b0, integrator} - {1'b0, band_step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hop_go      <= 1'b0;
            hop_go_down <= 1'b0;
        end else begin
            hop_go      <= !stop && !restart && (hop_down || hop_up);
            hop_go_down <= hop_down;
        end
    end

    // ==========================================================================
    // Filter loads
    // ==========================================================================

    logic warm_start;
    logic cold_start;

    // A warm start without a measured band step runs the whole search, because
    // a later band hop would offset the integrator by nothing.
    assign warm_start = start && (state == IDLE) && warm && (band_step != 16'd0);
    assign cold_start = (start && (state == IDLE) && !warm_start) || restart || recover;

    // The value follows the state alone, so the late load decisions only
    // select in the filter. A warm start comes only from idle.
    always_comb begin
        case (state)
            IDLE:    load_value = preset_integrator;
            DCO, AMPLITUDE: load_value = 16'h8000;
            SEARCH:  load_value = search_fine;
            default: load_value = centre_hold;
        endcase
    end

    logic loading;

    assign loading = warm_start
                  || (state == DCO && timer == DCO_CYCLES - 7'd1)
                  || (state == AMPLITUDE && amp_done)
                  || (state == SEARCH && search_done)
                  || hop_go || landing;

    assign load         = !stop && loading;
    assign search_start = !stop && !restart && (state == AMPLITUDE) && amp_done;
    assign search_stop  = stop || restart || (state == SEARCH && (amp_dead || amp_railed));
    assign lock_clear   = stop || restart || recover || give_up || (state == IDLE);

    // ==========================================================================
    // Amplitude steps
    // ==========================================================================

    // The walk and the trim step on the timer's 16-cycle ticks, which settle
    // the tank for 16 cycles after each step. The guard reads at the end of
    // each lock window in lock.
    assign amp_centre    = (state_next == DCO) && (state != DCO);
    assign amp_begin     = (state_next == AMPLITUDE) && (state != AMPLITUDE);
    assign amp_walking   = state == AMPLITUDE;
    assign amp_searching = state == SEARCH;
    assign amp_tick      = timer[3:0] == 4'd15;
    assign amp_guard     = settled && window_end;

    // ==========================================================================
    // State
    // ==========================================================================

    always_comb begin
        state_next = state;
        if (stop) begin
            state_next = IDLE;
        end else if (warm_start) begin
            case (preset_gear)
                GEAR_MIDDLE: state_next = MIDDLE;
                GEAR_LOW:    state_next = LOW;
                default:     state_next = HIGH;
            endcase
        end else if (cold_start) begin
            state_next = BIAS;
        end else begin
            case (state)
                BIAS:   if (timer == BIAS_CYCLES - 7'd1) state_next = DCO;
                DCO:    if (timer == DCO_CYCLES - 7'd1) state_next = AMPLITUDE;
                AMPLITUDE:
                        if (amp_railed) state_next = AMP_FAIL;
                        else if (amp_done) state_next = SEARCH;
                SEARCH: if (amp_dead) state_next = TANK_DEAD;
                        else if (amp_railed) state_next = AMP_FAIL;
                        else if (search_fail) state_next = FAIL;
                        else if (search_done) state_next = ALIGN;
                ALIGN:  if (timer == ALIGN_CYCLES - 7'd1) state_next = HIGH;
                HIGH:   if (hop_go) state_next = HOP;
                        else if (give_up) state_next = OUT_OF_REACH;
                        else if (shift) state_next = MIDDLE;
                MIDDLE: if (stale) state_next = HIGH;
                        else if (middle_done) state_next = LOW;
                LOW:    if (hop_go) state_next = HOP;
                        // loss is a cycle late, and amp_below two reads older
                        else if (loss && amp_below) state_next = AMPLITUDE;
                        else if (loss) state_next = HIGH;
                        else if (give_up) state_next = OUT_OF_REACH;
                HOP:    if (timer == HOP_CYCLES - 7'd1) state_next = MIDDLE;
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            gear  <= gear_of(IDLE);
        end else begin
            state <= state_next;
            gear  <= gear_of(state_next);
        end
    end

    // Coarse code, which the register block also registers for the port
    always_comb begin
        coarse_next = coarse;
        if (stop || cold_start)
            coarse_next = coarse;
        else if (warm_start)
            coarse_next = preset_coarse;
        else if (state == SEARCH)
            coarse_next = search_coarse;
        else if (state_next == HOP && state != HOP)
            coarse_next = hop_go_down ? coarse - 6'd1 : coarse + 6'd1;
    end

    // Outputs and timer on each transition of state_next
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer    <= 7'd0;
            first    <= 1'b0;
            hopped   <= 1'b0;
            coarse   <= 6'd32;
            dco_en   <= 1'b0;
            bias_en  <= 1'b0;
            div_rst  <= 1'b1;
            cal_fail <= 1'b0;
        end else begin
            coarse <= coarse_next;

            if (stop) begin
                first    <= 1'b0;
                hopped   <= 1'b0;
                dco_en   <= 1'b0;
                bias_en  <= 1'b0;
                div_rst  <= 1'b1;
                cal_fail <= 1'b0;
            end else if (warm_start) begin
                first    <= 1'b1;
                hopped   <= 1'b0;
                dco_en   <= 1'b1;
                bias_en  <= 1'b1;
                div_rst  <= 1'b0;
                cal_fail <= 1'b0;
            end else if (cold_start) begin
                timer    <= 7'd0;
                first    <= 1'b0;
                hopped   <= 1'b0;
                dco_en   <= 1'b0;
                bias_en  <= 1'b1;
                div_rst  <= 1'b1;
                cal_fail <= 1'b0;
            end else begin
                first <= 1'b0;
                timer <= timer + 7'd1;

                if (state_next != state) begin
                    case (state_next)
                        DCO: begin
                            timer  <= 7'd0;
                            dco_en <= 1'b1;
                        end

                        // From lock the divider is held again until the search
                        AMPLITUDE: begin
                            timer   <= 7'd0;
                            div_rst <= 1'b1;
                        end

                        // The divider runs from the search on, so that tap can be counted
                        SEARCH: div_rst <= 1'b0;

                        ALIGN: begin
                            timer   <= 7'd0;
                            div_rst <= 1'b1;
                        end

                        // div_rst falls on a ref edge, so fb restarts in phase with it
                        HIGH: if (state == ALIGN) begin
                            div_rst <= 1'b0;
                            first   <= 1'b1;
                        end

                        MIDDLE: timer <= 7'd0;

                        LOW: hopped <= 1'b0;

                        HOP: begin
                            timer  <= 7'd0;
                            hopped <= 1'b1;
                        end

                        FAIL, OUT_OF_REACH, AMP_FAIL, TANK_DEAD: cal_fail <= 1'b1;

                        default: ;
                    endcase
                end
            end
        end
    end

    // ==========================================================================
    // Decision statistics
    // ==========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= 11'd0;
            last_early <= 1'b0;
        end else if (change || (state == HOP && timer == HOP_CYCLES - 7'd1)) begin
            run        <= 11'd0;
        end else if (took) begin
            run        <= run_next;
            last_early <= early_q;
        end else begin
            run        <= 11'd0;
        end
    end

    // Gear change half a run after its arming
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending     <= 1'b0;
            countdown   <= 3'd0;
        end else if (!take || (state != HIGH && state != MIDDLE) || change || stale) begin
            pending     <= 1'b0;
        end else if (arm) begin
            pending     <= 1'b1;
            countdown   <= wait_cycles - 3'd1;
        end else if (pending) begin
            countdown   <= countdown - 3'd1;
        end
    end

    // Every load after the search comes from here: the high-gear centre of
    // the last cycle until a change is armed, the integrator of a hop, the
    // reference of a middle-gear span and then its estimate. Registering the
    // centre holds the integrator at the turn itself, half an integral step
    // from the mean of two stored turns.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            centre_hold <= 16'h8000;
        else if (hop_down)
            centre_hold <= raised[16] ? 16'hFFFF : raised[15:0];
        else if (hop_up)
            centre_hold <= lowered[16] ? 16'h0000 : lowered[15:0];
        else if (state == HIGH && !pending && !arm)
            centre_hold <= centre_now;
        else if (span_opens)
            centre_hold <= integrator;
        else if (last_bit)
            centre_hold <= estimate;
    end

    // Peaks and troughs within one gear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            peak         <= 16'h8000;
            trough       <= 16'h8000;
            peak_valid   <= 1'b0;
            trough_valid <= 1'b0;
        end else if (!take || (state != HIGH && state != MIDDLE) || shift || middle_done) begin
            peak_valid   <= 1'b0;
            trough_valid <= 1'b0;
        end else if (flip && last_early) begin
            peak         <= integrator;
            peak_valid   <= 1'b1;
        end else if (flip) begin
            trough       <= integrator;
            trough_valid <= 1'b1;
        end
    end

    // High-gear window state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            turned   <= 1'b0;
            long_run <= 1'b0;
            ready    <= 1'b0;
        end else if (state != HIGH || shift) begin
            turned   <= 1'b0;
            long_run <= 1'b0;
            ready    <= 1'b0;
        end else if (window_full) begin
            turned   <= counted;
            long_run <= 1'b0;
            ready    <= ready || window_pass;
        end else if (took) begin
            turned   <= counted;
            long_run <= long_run || (counted && run_next > {7'd0, RUN_LIMIT});
        end
    end

    // Middle-gear span and its division
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            span_open    <= 1'b0;
            span_kind    <= 1'b0;
            span_fault   <= 1'b0;
            span_length  <= 5'd0;
            span_sum     <= 15'sd0;
            dividing     <= 1'b0;
            quotient_bit <= 3'd0;
            negative     <= 1'b0;
            quotient     <= 6'd0;
            estimate_ok  <= 1'b0;
        end else if (state != MIDDLE) begin
            span_open    <= 1'b0;
            dividing     <= 1'b0;
            estimate_ok  <= 1'b0;
        end else if (dividing) begin
            span_sum     <= fits_bit ? 15'(span_sum[13:0] - trial) : span_sum;
            quotient     <= {quotient[4:0], fits_bit};
            quotient_bit <= quotient_bit - 3'd1;
            dividing     <= quotient_bit != 3'd0;
            estimate_ok  <= quotient_bit == 3'd0;
        end else if (span_closes) begin
            span_open    <= 1'b0;
            dividing     <= !span_fault && (trusted ? span_size < {4'd0, span_length, 5'd0}
                                                     : span_size < {2'd0, span_length, 7'd0});
            quotient_bit <= trusted ? 3'd4 : 3'd6;
            negative     <= span_sum[14];
            span_sum     <= 15'(span_size);
            quotient     <= 6'd0;
        end else if (span_opens) begin
            span_open    <= 1'b1;
            span_kind    <= early_q;
            span_fault   <= 1'b0;
            span_length  <= 5'd1;
            span_sum     <= early_q ? 15'(kp[15:3]) : -15'(kp[15:3]);
        end else if (span_open && took) begin
            span_fault   <= span_fault || !term_fits || (span_length == 5'd30);
            span_length  <= span_length + 5'd1;
            span_sum     <= span_sum + 15'(term);
        end
    end

    // Integrator hold
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding    <= 1'b0;
            trusted    <= 1'b0;
        end else if (stop || cold_start) begin
            holding    <= 1'b0;
        end else if (warm_start) begin
            holding    <= (preset_gear != GEAR_LOW);
            trusted    <= (preset_gear == GEAR_MIDDLE);
        end else if (shift || (state == HOP && timer == HOP_CYCLES - 7'd1)) begin
            holding    <= 1'b1;
            trusted    <= shift && holding;
        end else if (state != HIGH && state != MIDDLE) begin
            holding    <= 1'b0;
        end else if (took && holding && state == MIDDLE) begin
            holding    <= !flip && (run != HOLD_LONGEST - 11'd1);
        end else if (took && holding) begin
            holding    <= (counted || run != HOLD_LONGEST - 11'd1) && !(window_full && !window_pass && counted);
        end
    end

endmodule
