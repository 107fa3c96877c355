// ==============================================================================
// pll_sequencer.sv    Start-up, gear shift, band hop and restart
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
    input  logic [7:0]  shift_window,

    input  logic        early,
    input  logic [15:0] integrator,
    input  logic [15:0] applied,
    input  logic [1:0][17:0] offset_when,
    input  logic        lock,
    input  logic        loss,

    input  logic        search_done,
    input  logic        search_fail,
    input  logic [5:0]  search_coarse,
    input  logic [15:0] search_fine,
    output logic        search_start,
    output logic        search_stop,

    output logic [3:0]  state,
    output logic [1:0]  gear,
    output logic [2:0]  gear_select_next,
    output logic        take,
    output logic [1:0]  hold_when,
    output logic [15:0] span_reference,
    output logic        kick,
    output logic [15:0] kick_centre,
    output logic [15:0] kick_last,
    output logic [15:0] kick_before,
    output logic [1:0]  filter_load_when,
    output logic [15:0] filter_load_value,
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

    localparam logic [1:0] GEAR_HIGH   = 2'd1;
    localparam logic [1:0] GEAR_MIDDLE = 2'd2;
    localparam logic [1:0] GEAR_LOW    = 2'd3;

    localparam logic [6:0] BIAS_CYCLES     = 7'd64;
    localparam logic [6:0] DCO_CYCLES      = 7'd32;
    localparam logic [6:0] ALIGN_CYCLES    = 7'd2;
    localparam logic [6:0] HOP_CYCLES      = 7'd64;
    localparam logic [6:0] MIDDLE_SHORTEST = 7'd8;
    localparam logic [6:0] MIDDLE_LONGEST  = 7'd64;
    localparam logic [3:0] RUN_LIMIT       = 4'd8;
    localparam logic [15:0] MOVE_LIMIT     = 16'h0200;
    localparam logic [4:0]  HOLD_LONGEST   = 5'd16;
    localparam logic [4:0]  CYCLE_SHORTEST = 5'd8;
    localparam logic [4:0]  CYCLE_LONG     = 5'd24;
    localparam logic [7:0]  EDGE_LOW       = 8'd8;
    localparam logic [7:0]  EDGE_HIGH      = 8'd248;
    localparam logic [7:0]  REACH_CYCLES   = 8'd255;
    localparam logic [10:0] STUCK_CYCLES   = 11'd2047;

    logic [6:0] timer;
    logic [5:0] coarse;
    logic       first;
    logic       hopped;

    logic       tracking;
    logic       holding;
    logic [4:0] hold_count;
    logic [6:0] middle_count;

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

    // One line for each gear's gains (low, middle, high), with low outside tracking
    function automatic logic [2:0] select_of(input logic [1:0] shift_gear);
        case (shift_gear)
            GEAR_HIGH:   select_of = 3'b001;
            GEAR_MIDDLE: select_of = 3'b010;
            default:     select_of = 3'b100;
        endcase
    endfunction

    // ==========================================================================
    // Decision runs and limit-cycle centre
    // ==========================================================================

    logic [3:0]  run;
    logic [3:0]  run_next;
    logic        last_early;
    logic        flip;

    assign run_next = (run != 4'd0 && early == last_early) ?
                      ((run == 4'd15) ? 4'd15 : run + 4'd1) : 4'd1;
    assign flip     = (run != 4'd0) && (early != last_early);

    // Outcomes of the decision for the paths into the filter, because early
    // arrives half a period after the registers (index 1 early)
    logic [1:0] flip_when;
    logic [1:0] stale_when;
    logic [1:0] middle_done_when;

    assign flip_when = (run == 4'd0) ? 2'b00 : (last_early ? 2'b01 : 2'b10);

    // A change of decision finds the integrator at a peak or a trough of its
    // limit cycle, and their mean is the static code within ki/2. A mean of
    // the applied code over part of a cycle can be a whole code off.
    logic [15:0] peak;
    logic [15:0] trough;
    logic        peak_valid;
    logic        trough_valid;
    logic [16:0] last_sum;
    logic [15:0] centre_last;
    logic        centre_ready;
    logic [16:0] centre_sum;
    logic [15:0] centre;
    logic        centre_valid;

    assign last_sum     = {1'b0, peak} + {1'b0, trough};
    assign centre_last  = 16'(last_sum >> 1);
    assign centre_ready = peak_valid && trough_valid;
    assign centre_sum   = {1'b0, integrator} + {1'b0, last_early ? trough : peak};
    assign centre       = 16'(centre_sum >> 1);
    assign centre_valid = last_early ? trough_valid : peak_valid;

    // ==========================================================================
    // High-gear shift test
    // ==========================================================================

    logic [7:0]  window;
    logic [7:0]  window_count;
    logic [7:0]  window_next;
    logic [7:0]  window_early;
    logic [7:0]  window_early_next;
    logic [7:0]  window_taken;
    logic [7:0]  window_taken_next;
    logic        turned;
    logic        counted;
    logic        long_run;
    logic [15:0] window_start;
    logic        start_valid;
    logic [15:0] movement;
    logic        window_full;
    logic [1:0]  window_pass_when;
    logic        window_pass;
    logic        ready;

    assign window            = (shift_window < 8'd16) ? 8'd16 : shift_window;
    // The pull-in run before the first change of decision is one-sided by
    // design, so the balance and run tests count only the decisions after it.
    assign counted           = turned || flip;
    assign window_next       = window_count + 8'd1;

    // Movement is taken between limit-cycle centres, which the high-gear
    // swing of the integrator (4 codes peak to peak) leaves alone.
    assign movement = (centre_last > window_start) ? centre_last - window_start
                                                   : window_start - centre_last;

    // Greater-or-equal, so a window written below the count ends at once
    assign window_full = take && (state == HIGH) && (window_next >= window);

    // The window test for both outcomes of the decision
    logic [1:0][7:0] window_taken_when;
    logic [1:0][7:0] window_early_when;

    for (genvar outcome = 0; outcome < 2; outcome++) begin : windowed
        logic       counted_now;
        logic [3:0] run_now;
        logic       balanced;

        assign counted_now = turned || flip_when[outcome];
        assign run_now     = (run != 4'd0 && 1'(outcome) == last_early) ?
                             ((run == 4'd15) ? 4'd15 : run + 4'd1) : 4'd1;

        assign window_taken_when[outcome] = window_taken + {7'd0, counted_now};
        assign window_early_when[outcome] = window_early + {7'd0, counted_now && (outcome == 1)};

        assign balanced = (window_taken_when[outcome] != 8'd0)
                       && ({window_early_when[outcome], 2'b00} >= {2'b00, window_taken_when[outcome]})
                       && ({window_early_when[outcome], 2'b00} <= {1'b0, window_taken_when[outcome], 1'b0}
                                                                + {2'b00, window_taken_when[outcome]});

        // An integrator held through the window has not moved
        assign window_pass_when[outcome] = window_full && balanced && !long_run && (run_now <= RUN_LIMIT)
                                        && (holding || (start_valid && (movement < MOVE_LIMIT)));
    end

    assign window_taken_next = early ? window_taken_when[1] : window_taken_when[0];
    assign window_early_next = early ? window_early_when[1] : window_early_when[0];
    assign window_pass       = early ? window_pass_when[1]  : window_pass_when[0];

    // ==========================================================================
    // Middle-gear mean over a whole limit cycle
    // ==========================================================================

    // The mean applied code between two changes of decision of the same kind
    // is the static code within one middle-gear phase step over the span
    // (2/N code). The integrator centre is off by kp times the run
    // imbalance, 0.29 code for runs of 3 and 4. One sum runs from changes to
    // early and one from changes to late, so a span closes at whichever kind
    // comes first. Terms are kept in 1/32 code against the integrator at the
    // first change, and a span over 30 decisions or a term beyond 16 codes
    // gives no estimate.
    logic [1:0]         cycle_open;
    logic [1:0]         cycle_fault;
    logic signed [14:0] cycle_sum [0:1];
    logic [4:0]         cycle_length [0:1];
    logic               reference_set;
    logic [15:0]        cycle_reference;
    logic [15:0]        reference;
    logic               trusted;
    logic [4:0]         span;
    logic [1:0]         term_fits_when;
    logic [1:0][14:0]   term_when;
    logic [1:0][14:0]   accumulated_when [0:1];
    logic               clean;
    logic               closing;
    logic               closable;
    logic [4:0]         closing_length;
    logic [15:0]        estimate;
    logic               estimate_ok;

    assign reference       = reference_set ? cycle_reference : integrator;
    assign span_reference = reference;

    // Each outcome's term, and each span's sum with it. A span takes only
    // tracking codes, since any load in middle gear ends it.
    for (genvar outcome = 0; outcome < 2; outcome++) begin : termed
        logic signed [17:0] term_wide;
        logic [2:0]         unused_term;

        assign term_wide               = offset_when[outcome];
        assign term_fits_when[outcome] = (term_wide[17:12] == 6'b000000) || (term_wide[17:12] == 6'b111111);
        assign term_when[outcome]      = {{5{term_wide[12]}}, term_wide[12:3]};
        assign unused_term             = term_wide[2:0];

        for (genvar kind = 0; kind < 2; kind++) begin : summed
            assign accumulated_when[kind][outcome] = cycle_sum[kind] + term_when[outcome];
        end
    end

    // A change on the first middle-gear decision comes from the gear-change
    // kick, not from a middle-gear step, so it opens no span.
    assign clean       = middle_count >= 7'd2;

    // Detector jitter blurs the ends of a span by about one decision. The
    // span is short only after a high gear that held a warm-start preset,
    // where the lock time is short, and three times as long otherwise.
    assign span           = trusted ? CYCLE_SHORTEST : CYCLE_LONG;

    // Span sums for both outcomes of the decision: a change of decision of
    // a span's own kind restarts it once it is long enough, and an open span
    // takes every other term
    logic [1:0]            spanning_when;
    logic                  spanning;
    logic [1:0][1:0]       open_when;
    logic [1:0][1:0]       fault_when;
    logic [1:0][1:0][14:0] sum_when;
    logic [1:0][1:0][4:0]  length_when;

    for (genvar outcome = 0; outcome < 2; outcome++) begin : spanned
        assign spanning_when[outcome] = take && (state == MIDDLE) && !middle_done_when[outcome];

        for (genvar kind = 0; kind < 2; kind++) begin : kinds
            logic renew;
            logic extend;

            assign renew  = spanning_when[outcome] && flip_when[outcome] && (outcome == kind)
                            && (cycle_open[kind] ? cycle_length[kind] >= span : clean);
            assign extend = spanning_when[outcome] && cycle_open[kind] && !renew;

            assign open_when[outcome][kind]   = renew || extend;
            assign fault_when[outcome][kind]  = renew   ? !term_fits_when[outcome] :
                                                extend  ? cycle_fault[kind] || !term_fits_when[outcome]
                                                          || (cycle_length[kind] == 5'd30) :
                                                          cycle_fault[kind];
            assign sum_when[outcome][kind]    = renew   ? term_when[outcome] :
                                                extend  ? accumulated_when[kind][outcome] :
                                                          cycle_sum[kind];
            assign length_when[outcome][kind] = renew   ? 5'd1 :
                                                extend  ? ((cycle_length[kind] == 5'd31) ? 5'd31 : cycle_length[kind] + 5'd1) :
                                                          cycle_length[kind];
        end
    end

    assign spanning = early ? spanning_when[1] : spanning_when[0];

    // Only a change of decision closes a span, so the span that can close is
    // known from the last decision. span_mean registers that span's sum and
    // length for the cycle after, and multiplies from its own registers.
    logic [1:0][14:0] closing_sum_when;
    logic [1:0][4:0]  closing_length_when;

    assign closing                = !last_early;
    assign closing_sum_when[1]    = take ? sum_when[1][0] : sum_when[1][closing];
    assign closing_sum_when[0]    = take ? sum_when[0][1] : sum_when[0][closing];
    assign closing_length_when[1] = take ? length_when[1][0] : length_when[1][closing];
    assign closing_length_when[0] = take ? length_when[0][1] : length_when[0][closing];
    assign closing_length         = cycle_length[closing];
    assign closable               = take && (state == MIDDLE) && cycle_open[closing] && (closing_length >= span);

    span_mean mean (
        .clk         (clk),
        .rst_n       (rst_n),
        .sum_when    (closing_sum_when),
        .length_when (closing_length_when),
        .pick        (early),
        .reference   (cycle_reference),
        .estimate    (estimate)
    );

    assign estimate_ok    = closable && !cycle_fault[closing];

    // ==========================================================================
    // Gear changes
    // ==========================================================================

    // A gear change comes half a run after a change of decision. The logic
    // sees the change two cycles after the phase crossed the balance point,
    // when the phase is at its far end, and it is back at the balance point
    // half a run later. Middle gear cannot pull a 14 ps phase error in
    // without moving the integrator off the static code.
    logic        pending;
    logic [2:0]  countdown;
    logic        prompt;
    logic        arm;
    logic        change;
    logic [15:0] centre_hold;
    logic        shift;
    logic        middle_done;

    logic [1:0]  arm_when;

    assign arm_when    = {2{take && !pending}} & flip_when
                       & (({2{(state == HIGH) && centre_valid}} & (window_pass_when | {2{ready}}))
                          | {2{(state == MIDDLE) && estimate_ok && (middle_count + 7'd1 >= MIDDLE_SHORTEST)}});
    assign arm         = early ? arm_when[1] : arm_when[0];
    assign change      = take && pending && (countdown <= 3'd1);

    // A change on the edge after the arming one finds the phase back within
    // one step of the balance point, on the side of the latest decision. Half
    // a proportional step of the old gear on that edge centres it, which
    // spares the new gear most of its pull-in.
    assign kick        = change && prompt;

    // The phase on the change edge has also moved by the last two applied
    // codes against the estimate, so the code of that one cycle takes their
    // excess back: 3 x estimate minus the two codes. The filter forms it,
    // with the kick in the same sum.
    logic [15:0] applied_last;
    logic [15:0] applied_before;

    assign kick_centre = centre_hold;
    assign kick_last   = applied_last;
    assign kick_before = applied_before;

    assign shift       = (state == HIGH) && change;
    assign middle_done_when = {2{take && (state == MIDDLE) && (change || middle_count + 7'd1 >= MIDDLE_LONGEST)}}
                           & ~stale_when;
    assign middle_done      = early ? middle_done_when[1] : middle_done_when[0];

    // A middle gear whose phase has not turned within the hold found the code
    // more than kp off, so high gear takes over again with its integrator free.
    assign stale_when = {2{take && (state == MIDDLE) && holding && (hold_count == HOLD_LONGEST - 5'd1)}}
                      & ~flip_when;

    // ==========================================================================
    // Phase pull-in
    // ==========================================================================

    // A warm start and every entry to middle gear leave a phase error that the
    // proportional path pulls in alone, with the integrator held. Integrating
    // the pull-in would move the code by ki for each decision of the first run
    // and take kp/ki decisions to unwind. Middle gear holds until its first
    // change of decision. High gear after a warm start holds its preset while
    // the windows pass, because its own limit-cycle centre is up to 2 codes
    // off, and frees the integrator at a failing window. Either hold ends
    // after 16 decisions without a change, in case the code is off by more
    // than kp and the phase never turns.
    assign hold_when = {2{holding && (state == HIGH)}} | ({2{holding && (state == MIDDLE)}} & ~flip_when);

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
    logic [10:0] stuck_count;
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
                        || ((stuck_count == STUCK_CYCLES) && (state == HIGH)))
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

    // High gear without lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stuck_count <= 11'd0;
        else if (!tracking || settled || due)
            stuck_count <= 11'd0;
        else if (take && state == HIGH && stuck_count != STUCK_CYCLES)
            stuck_count <= stuck_count + 11'd1;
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

    assign hop_down = ((settled && at_bottom) || (due && !integrator[15] && !hopped_down))
                   && (coarse != 6'd0) && (band_step != 16'd0);
    assign hop_up   = ((settled && at_top) || (due && integrator[15] && !hopped_up))
                   && (coarse != 6'd63) && (band_step != 16'd0);
    assign raised   = {1'b0, integrator} + {1'b0, band_step};
    assign lowered  = {1'b0, integrator} - {1'b0, band_step};

    // ==========================================================================
    // Filter loads
    // ==========================================================================

    logic warm_start;
    logic cold_start;

    // A warm start without a measured band step runs the whole search, because
    // a later band hop would offset the integrator by nothing.
    assign warm_start = start && (state == IDLE) && warm && (band_step != 16'd0);
    assign cold_start = (start && (state == IDLE) && !warm_start) || restart || recover;

    // The value does not wait for the decision, since only one branch can
    // load in each state
    always_comb begin
        if (warm_start)
            filter_load_value = preset_integrator;
        else if (state == DCO)
            filter_load_value = 16'h8000;
        else if (state == SEARCH)
            filter_load_value = search_fine;
        else if ((state == HIGH || state == MIDDLE) && change)
            filter_load_value = centre_hold;
        else if (hop_down)
            filter_load_value = raised[16] ? 16'hFFFF : raised[15:0];
        else if (hop_up)
            filter_load_value = lowered[16] ? 16'h0000 : lowered[15:0];
        else
            filter_load_value = integrator;
    end

    logic loading;

    assign loading = warm_start
                  || (state == DCO && timer == DCO_CYCLES - 7'd1)
                  || (state == SEARCH && search_done)
                  || shift || hop_down || hop_up;

    assign filter_load_when = stop ? 2'b00 : {2{loading}} | middle_done_when;

    assign search_start = !stop && !restart && (state == DCO) && (timer == DCO_CYCLES - 7'd1);
    assign search_stop  = stop || restart;
    assign lock_clear   = stop || restart || recover || give_up || (state == IDLE);

    // ==========================================================================
    // State
    // ==========================================================================

    // Next state for both outcomes of the decision, which only the middle
    // gear's exits depend on, so that early selects at the end
    logic [1:0][3:0] state_next_when;
    logic [3:0]      state_next;

    for (genvar outcome = 0; outcome < 2; outcome++) begin : stepped
        logic stale_now;
        logic middle_done_now;

        assign stale_now       = stale_when[outcome];
        assign middle_done_now = middle_done_when[outcome];

        always_comb begin
            state_next_when[outcome] = state;
            if (stop) begin
                state_next_when[outcome] = IDLE;
            end else if (warm_start) begin
                case (preset_gear)
                    GEAR_MIDDLE: state_next_when[outcome] = MIDDLE;
                    GEAR_LOW:    state_next_when[outcome] = LOW;
                    default:     state_next_when[outcome] = HIGH;
                endcase
            end else if (cold_start) begin
                state_next_when[outcome] = BIAS;
            end else begin
                case (state)
                    BIAS:   if (timer == BIAS_CYCLES - 7'd1) state_next_when[outcome] = DCO;
                    DCO:    if (timer == DCO_CYCLES - 7'd1) state_next_when[outcome] = SEARCH;
                    SEARCH: if (search_fail) state_next_when[outcome] = FAIL;
                            else if (search_done) state_next_when[outcome] = ALIGN;
                    ALIGN:  if (timer == ALIGN_CYCLES - 7'd1) state_next_when[outcome] = HIGH;
                    HIGH:   if (give_up) state_next_when[outcome] = OUT_OF_REACH;
                            else if (hop_down || hop_up) state_next_when[outcome] = HOP;
                            else if (shift) state_next_when[outcome] = MIDDLE;
                    MIDDLE: if (stale_now) state_next_when[outcome] = HIGH;
                            else if (middle_done_now) state_next_when[outcome] = LOW;
                    LOW:    if (loss) state_next_when[outcome] = HIGH;
                            else if (give_up) state_next_when[outcome] = OUT_OF_REACH;
                            else if (hop_down || hop_up) state_next_when[outcome] = HOP;
                    HOP:    if (timer == HOP_CYCLES - 7'd1) state_next_when[outcome] = MIDDLE;
                    default: ;
                endcase
            end
        end
    end

    assign state_next = early ? state_next_when[1] : state_next_when[0];

    // The gains of the next gear are registered with the port registers, so
    // that the filter's sums start at flops
    assign gear_select_next = select_of(gear_of(state_next));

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
            coarse_next = hop_down ? coarse - 6'd1 : coarse + 6'd1;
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

                        LOW: hopped <= 1'b0;

                        HOP: begin
                            timer  <= 7'd0;
                            hopped <= 1'b1;
                        end

                        FAIL, OUT_OF_REACH: cal_fail <= 1'b1;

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
            run          <= 4'd0;
            last_early   <= 1'b0;
        end else if (take) begin
            run          <= run_next;
            last_early   <= early;
        end else begin
            run          <= 4'd0;
        end
    end

    // Last two applied codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            applied_last   <= 16'h8000;
            applied_before <= 16'h8000;
        end else begin
            applied_last   <= applied;
            applied_before <= applied_last;
        end
    end

    // Gear change half a run after its arming, on the next edge in middle gear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending     <= 1'b0;
            countdown   <= 3'd0;
            prompt      <= 1'b0;
            centre_hold <= 16'h8000;
        end else if (!take || (state != HIGH && state != MIDDLE) || shift || middle_done) begin
            pending     <= 1'b0;
        end else if (arm) begin
            pending     <= 1'b1;
            countdown   <= (state == MIDDLE) ? 3'd0 : run[3:1];
            prompt      <= (state == MIDDLE) || (run[3:1] <= 3'd1);
            centre_hold <= (state == MIDDLE) ? estimate : centre;
        end else if (pending) begin
            countdown   <= countdown - 3'd1;
        end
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

    // High-gear window, with its start taken at the first limit-cycle centre
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 8'd0;
            window_early <= 8'd0;
            window_taken <= 8'd0;
            turned       <= 1'b0;
            window_start <= 16'h8000;
            start_valid  <= 1'b0;
            long_run     <= 1'b0;
            ready        <= 1'b0;
        end else if (!take || state != HIGH || shift) begin
            window_count <= 8'd0;
            window_early <= 8'd0;
            window_taken <= 8'd0;
            turned       <= 1'b0;
            start_valid  <= 1'b0;
            long_run     <= 1'b0;
            ready        <= 1'b0;
        end else if (window_full) begin
            window_count <= 8'd0;
            window_early <= 8'd0;
            window_taken <= 8'd0;
            turned       <= counted;
            window_start <= centre_last;
            start_valid  <= centre_ready;
            long_run     <= 1'b0;
            ready        <= ready || window_pass;
        end else begin
            window_count <= window_next;
            window_early <= window_early_next;
            window_taken <= window_taken_next;
            turned       <= counted;
            long_run     <= long_run || (counted && run_next > RUN_LIMIT);
            if (!start_valid && centre_ready) begin
                window_start <= centre_last;
                start_valid  <= 1'b1;
            end
        end
    end

    // Middle-gear span sums, index 1 from changes to early
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle_open      <= 2'b00;
            cycle_fault     <= 2'b00;
            reference_set   <= 1'b0;
            cycle_reference <= 16'h8000;
            for (int kind = 0; kind < 2; kind++) begin
                cycle_sum[kind]    <= 15'sd0;
                cycle_length[kind] <= 5'd0;
            end
        end else begin
            cycle_open  <= early ? open_when[1] : open_when[0];
            cycle_fault <= early ? fault_when[1] : fault_when[0];
            for (int kind = 0; kind < 2; kind++) begin
                cycle_sum[kind]    <= early ? sum_when[1][kind] : sum_when[0][kind];
                cycle_length[kind] <= early ? length_when[1][kind] : length_when[0][kind];
            end
            if (!spanning) begin
                reference_set   <= 1'b0;
            end else if (flip && clean && !reference_set) begin
                reference_set   <= 1'b1;
                cycle_reference <= integrator;
            end
        end
    end

    // Integrator hold
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding    <= 1'b0;
            hold_count <= 5'd0;
            trusted    <= 1'b0;
        end else if (stop || cold_start) begin
            holding    <= 1'b0;
        end else if (warm_start) begin
            holding    <= (preset_gear != GEAR_LOW);
            hold_count <= 5'd0;
            trusted    <= (preset_gear == GEAR_MIDDLE);
        end else if (shift || (state == HOP && timer == HOP_CYCLES - 7'd1)) begin
            holding    <= 1'b1;
            hold_count <= 5'd0;
            trusted    <= shift && holding;
        end else if (state != HIGH && state != MIDDLE) begin
            holding    <= 1'b0;
        end else if (take && holding && state == MIDDLE) begin
            holding    <= !flip && (hold_count != HOLD_LONGEST - 5'd1);
            hold_count <= hold_count + 5'd1;
        end else if (take && holding) begin
            holding    <= (counted || hold_count != HOLD_LONGEST - 5'd1) && !(window_full && !window_pass && counted);
            hold_count <= counted ? hold_count : hold_count + 5'd1;
        end
    end

    // Middle-gear count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            middle_count <= 7'd0;
        else if (!take || state != MIDDLE || middle_done)
            middle_count <= 7'd0;
        else
            middle_count <= middle_count + 7'd1;
    end

endmodule
