// ==============================================================================
// lock_detector.sv    Lock and loss of lock from decisions and slips
// ==============================================================================

module lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        evaluate,
    input  logic        mask,
    input  logic        take,
    input  logic        early,
    input  logic [15:0] integrator,
    input  logic [2:0]  edges,
    input  logic [9:0]  window,
    output logic        lock,
    output logic        loss
);

    localparam logic [15:0] MOVE_LIMIT = 16'h0200;
    localparam logic [10:0] RUN_LIMIT  = 11'd1024;

    // ==========================================================================
    // Slip test
    // ==========================================================================

    // Running difference of tap edges and four times the ref count. A sampled
    // Gray count may lag by one edge, so only a change of two or more counts
    // is a slip, while a real slip is four.
    logic signed [5:0] drift;
    logic signed [5:0] drift_next;
    logic              slip_now;

    assign drift_next = drift + $signed({3'd0, edges}) - 6'sd4;
    assign slip_now   = evaluate && !mask && (drift_next >= 6'sd2 || drift_next <= -6'sd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            drift <= 6'sd0;
        else if (!evaluate || mask || slip_now)
            drift <= 6'sd0;
        else
            drift <= drift_next;
    end

    // ==========================================================================
    // Lock window
    // ==========================================================================

    logic        evaluating;
    logic [9:0]  length;
    logic [9:0]  count;
    logic [9:0]  count_next;
    logic [9:0]  early_count;
    logic [9:0]  early_next;
    logic [15:0] integrator_start;
    logic [15:0] movement;
    logic        slip_seen;
    logic        window_end;
    logic [1:0]  balanced_when;
    logic        balanced;
    logic        settled;

    assign length      = (window < 10'd16) ? 10'd16 : window;
    assign count_next  = count + 10'd1;
    assign early_next  = early_count + {9'd0, early};
    assign window_end  = evaluating && evaluate && take && (count_next >= length);
    assign movement    = (integrator > integrator_start) ? integrator - integrator_start
                                                         : integrator_start - integrator;
    assign settled     = movement < MOVE_LIMIT;

    // Balance for both outcomes of the decision, which arrives half a period
    // after the registers
    for (genvar outcome = 0; outcome < 2; outcome++) begin : decided
        logic [9:0] early_now;

        assign early_now              = early_count + 10'(outcome);
        assign balanced_when[outcome] = ({early_now, 2'b00} >= {2'b00, count_next})
                                     && ({early_now, 2'b00} <= {1'b0, count_next, 1'b0} + {2'b00, count_next});
    end

    assign balanced = early ? balanced_when[1] : balanced_when[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            evaluating       <= 1'b0;
            count            <= 10'd0;
            early_count      <= 10'd0;
            integrator_start <= 16'h8000;
            slip_seen        <= 1'b0;
        end else if (!evaluate || clear) begin
            evaluating       <= 1'b0;
            count            <= 10'd0;
            early_count      <= 10'd0;
            slip_seen        <= 1'b0;
        end else if (!evaluating || window_end) begin
            evaluating       <= 1'b1;
            count            <= 10'd0;
            early_count      <= 10'd0;
            integrator_start <= integrator;
            slip_seen        <= 1'b0;
        end else begin
            if (take) begin
                count       <= count_next;
                early_count <= early_next;
            end
            if (slip_now)
                slip_seen <= 1'b1;
        end
    end

    // ==========================================================================
    // Runs of one sign
    // ==========================================================================

    logic [10:0] run;
    logic        last_early;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= 11'd0;
            last_early <= 1'b0;
        end else if (clear) begin
            run        <= 11'd0;
        end else if (take) begin
            if (run != 11'd0 && early == last_early)
                run <= (run == RUN_LIMIT) ? RUN_LIMIT : run + 11'd1;
            else
                run <= 11'd1;
            last_early <= early;
        end
    end

    // ==========================================================================
    // Lock state
    // ==========================================================================

    // A slip in low gear ends it whether or not lock was reached, because a
    // low gear that slips cannot pull the frequency in. Before lock it counts
    // only after the first window, since the divider's restart at a warm
    // start can leave the first cycles a count or two short. A run of one
    // sign counts only in lock.
    logic judged;
    logic lost;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            judged <= 1'b0;
        else if (!evaluate || clear)
            judged <= 1'b0;
        else if (window_end)
            judged <= 1'b1;
    end

    assign lost = (slip_now && (lock || judged)) || (lock && !mask && run >= RUN_LIMIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (clear) begin
                lock <= 1'b0;
            end else if (lost) begin
                lock <= 1'b0;
                loss <= 1'b1;
            end else if (window_end && balanced && settled && !slip_seen && !slip_now) begin
                lock <= 1'b1;
            end
        end
    end

endmodule
