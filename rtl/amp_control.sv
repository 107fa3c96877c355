// ==============================================================================
// amp_control.sv    Tail DAC code and amplitude calibration
// ==============================================================================

module amp_control (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       amp_hi,
    input  logic       amp_lo,

    input  logic       write,
    input  logic [5:0] write_code,
    input  logic       hold,

    input  logic       centre,
    input  logic       begin_walk,
    input  logic       walking,
    input  logic       searching,
    input  logic       tick,
    input  logic       count_end,
    input  logic       finishing,
    input  logic       guard,

    output logic [5:0] code,
    output logic       below,
    output logic       done,
    output logic       railed,
    output logic       dead,
    output logic       again,
    output logic       trimming
);

    localparam logic [5:0] MID_CODE  = 6'd32;
    localparam logic [2:0] MAX_TRIES = 3'd4;

    // ==========================================================================
    // Detector reads
    // ==========================================================================

    // amp_det's outputs are valid at the ref edge after its own clock edge,
    // so one register stage is enough. A read counts only when it agrees with
    // the one before, so every decision below acts on levels that the
    // detector gave at the two edges before it (a lag of one and two cycles).
    logic [1:0] read_now;
    logic [1:0] read_last;
    logic       agree;
    logic       above;
    logic       in_window;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_now  <= 2'b01;
            read_last <= 2'b01;
        end else begin
            read_now  <= {amp_hi, amp_lo};
            read_last <= read_now;
        end
    end

    assign agree     = read_now == read_last;
    assign below     = agree && !read_now[0];
    assign above     = agree && read_now[0] && read_now[1];
    assign in_window = agree && read_now[0] && !read_now[1];

    // ==========================================================================
    // Walk to the middle of the window
    // ==========================================================================

    // amp_det has two thresholds only, so the calibration target is the
    // middle code of the window: the walk enters the window, crosses it while
    // counting its codes, and steps back half of them. The guard in lock is
    // the whole window, wider than that middle code by half the window on
    // each side (about 2 codes, 25 mV), so a die calibrated at one
    // temperature keeps that margin before the guard acts.
    //
    // A walk that starts inside the window first steps down out of it, so
    // that both of its edges are found. A step past either end of the DAC
    // with the window missed is a calibration failure. A window that reaches
    // an end ends the walk there. The same walk runs again at the band that
    // the search chose (the trim below).
    logic       entered;
    logic       crossing;
    logic       returning;
    logic       up;
    logic [3:0] width;
    logic       at_top;
    logic       at_bottom;
    logic       at_end;

    assign at_top    = code == 6'd63;
    assign at_bottom = code == 6'd0;
    assign at_end    = up ? at_top : at_bottom;

    logic [3:0] tries_next;
    logic       tries_out;
    logic       trim_begin;
    logic       stepping;

    logic       walk_up;
    logic       walk_down;
    logic       walk_done;
    logic       walk_rails;

    assign stepping = walking || trimming;

    // Steps back on the way out need no read
    always_comb begin
        walk_up    = 1'b0;
        walk_down  = 1'b0;
        walk_done  = 1'b0;
        walk_rails = 1'b0;
        if (stepping && tick) begin
            if (hold) begin
                walk_done = 1'b1;
            end else if (returning) begin
                walk_done = width == 4'd0;
                walk_up   = width != 4'd0 && !up;
                walk_down = width != 4'd0 && up;
            end else if (crossing) begin
                walk_done = in_window && at_end;
                walk_up   = (in_window && !at_end && up) || (!in_window && agree && !up);
                walk_down = (in_window && !at_end && !up) || (!in_window && agree && up);
            end else if (in_window) begin
                walk_done = entered ? at_end : at_bottom;
                walk_up   = entered && up && !at_end;
                walk_down = !walk_done && !walk_up;
            end else if (below) begin
                walk_rails = at_top;
                walk_up    = !at_top;
            end else if (above) begin
                walk_rails = at_bottom;
                walk_down  = !at_bottom;
            end
        end
    end

    assign done   = walk_done;
    assign railed = walk_rails;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            entered   <= 1'b0;
            crossing  <= 1'b0;
            returning <= 1'b0;
            up        <= 1'b0;
            width     <= 4'd0;
        end else if (begin_walk || walk_done || trim_begin) begin
            entered   <= 1'b0;
            crossing  <= 1'b0;
            returning <= 1'b0;
            up        <= 1'b0;
            width     <= 4'd0;
        end else if (!stepping) begin
            width     <= tries_next;
        end else if (tick && !hold) begin
            if (returning) begin
                width <= (width > 4'd2) ? width - 4'd2 : 4'd0;
            end else if (crossing) begin
                if (in_window && width != 4'd15) begin
                    width <= width + 4'd1;
                end else if (!in_window && agree) begin
                    crossing  <= 1'b0;
                    returning <= 1'b1;
                    width     <= (width > 4'd2) ? width - 4'd2 : 4'd0;
                end
            end else if (in_window && entered) begin
                crossing <= 1'b1;
                width    <= 4'd1;
            end else if (below || above) begin
                entered <= 1'b1;
                up      <= below;
            end
        end
    end

    // ==========================================================================
    // Reads of the band search
    // ==========================================================================

    // Every count window ends with a read. A tank below the window raises the
    // DAC and repeats the window, because a dead tank's divider free-runs
    // near 1.86 GHz and would count as a live band. The repeats use the
    // walk's width counter, at most four for one window.
    //
    // The amplitude at one code rises about as the cube of the frequency, so
    // at slow the band at 4.0 GHz reads about ten codes above the window that
    // the walk found at coarse 32 (3.71 GHz). A tank above the window at the
    // count that would end the search is therefore walked to the middle of
    // the window at that band while the search waits, and that window is
    // then counted again, so the DAC's push on the frequency is inside the
    // fine set's count.
    assign tries_out  = width[2:0] == MAX_TRIES;
    assign again      = !hold && count_end && (below || (finishing && above));
    assign dead       = !hold && count_end && below && tries_out;
    assign trim_begin = again && above;

    always_comb begin
        tries_next = width;
        if (count_end && !again)
            tries_next = 4'd0;
        else if (again && below)
            tries_next = width + 4'd1;
    end

    // trimming holds the search from the cycle after the count's end, whose
    // own edge has already restarted the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trimming <= 1'b0;
        else if (!searching || hold)
            trimming <= 1'b0;
        else if (trim_begin)
            trimming <= 1'b1;
        else if (walk_done)
            trimming <= 1'b0;
    end

    // ==========================================================================
    // DAC code
    // ==========================================================================

    // The port's write takes precedence over a step on the same edge. The
    // guard steps once a lock window (256 decisions by default) on a read
    // outside the window.
    logic step_up;
    logic step_down;

    assign step_up   = walk_up || (again && below && !at_top) || (guard && !hold && below && !at_top);
    assign step_down = walk_down || (guard && !hold && above && !at_bottom);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= MID_CODE;
        else if (write)
            code <= write_code;
        else if (centre && !hold)
            code <= MID_CODE;
        else if (step_up)
            code <= code + 6'd1;
        else if (step_down)
            code <= code - 6'd1;
    end

endmodule
