// ==============================================================================
// band_search.sv    Coarse band search, correction and fine set
// ==============================================================================

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic [2:0]  edges,
    input  logic        again,
    input  logic        hold,
    output logic        count_end,
    output logic        finishing,
    output logic        done,
    output logic        fail,
    output logic [5:0]  coarse,
    output logic [15:0] fine_value,
    output logic        band_step_ready,
    output logic [15:0] band_step
);

    // ==========================================================================
    // Constants
    // ==========================================================================

    localparam int SETTLE_CYCLES = 8;
    localparam int SHORT_WINDOW  = 64;
    localparam int LONG_WINDOW   = 256;
    localparam int MAX_STEPS     = 3;

    // Nominal fine codes per count of a 256-cycle window. One count is
    // 3.906 MHz and one fine code near 200 kHz, so 19.5 codes (4992 in 8.8
    // format), formed as shifts to keep a multiplier out of the netlist.
    function automatic logic signed [25:0] fine_codes(input logic signed [11:0] counts);
        logic signed [25:0] wide;
        wide = 26'(counts);
        return (wide <<< 12) + (wide <<< 9) + (wide <<< 8) + (wide <<< 7);
    endfunction

    // The stored band step is held within 25% of the coarse bank's design
    // step, 13 MHz at 4.0 GHz (3.33 counts, 65 fine codes), the dco bench's
    // band edges (3.572 and 4.419 GHz over 63 codes at tt) at the frequency
    // of lock. A count within that bound is stored as measured.
    localparam logic [15:0] STEP_LEAST = 16'h30C0;
    localparam logic [15:0] STEP_MOST  = 16'h5140;

    localparam logic [10:0] SHORT_TARGET = 11'd256;
    localparam logic [10:0] LONG_TARGET  = 11'd1024;

    // ==========================================================================
    // Measurement
    // ==========================================================================

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        SEARCH  = 2'd1,
        CORRECT = 2'd2
    } phase_t;

    phase_t      phase;
    logic [2:0]  bit_index;
    logic [1:0]  steps;
    logic [8:0]  cycle;
    logic [10:0] count;
    logic [10:0] count_bit1;
    logic [7:0]  step_counts;

    logic        long_window;
    logic [8:0]  last_cycle;
    logic        counting;
    logic        window_end;
    logic [10:0] total;
    logic [10:0] target;

    assign long_window = (phase == CORRECT) || (bit_index < 3'd2);
    assign last_cycle  = long_window ? 9'(SETTLE_CYCLES + LONG_WINDOW - 1)
                                     : 9'(SETTLE_CYCLES + SHORT_WINDOW - 1);
    assign counting    = (phase != IDLE) && (cycle >= 9'(SETTLE_CYCLES));
    assign count_end   = (phase != IDLE) && (cycle == last_cycle);
    assign window_end  = count_end && !again;
    assign total       = count + {8'd0, edges};
    assign target      = long_window ? LONG_TARGET : SHORT_TARGET;

    // ==========================================================================
    // Decisions
    // ==========================================================================

    // Search: a count above target means the trial band is fast, so the bit
    // stays set (a higher coarse code is a lower frequency).
    logic        keep;
    logic [5:0]  bit_mask;
    logic [5:0]  search_next;
    logic [10:0] bit_difference;

    assign keep           = total > target;
    assign bit_mask       = 6'd1 << bit_index;
    assign search_next    = (keep ? coarse : (coarse & ~bit_mask)) | (bit_mask >> 1);
    assign bit_difference = (total > count_bit1) ? total - count_bit1 : count_bit1 - total;

    // Correction
    logic signed [11:0] error;
    logic [10:0]        miss;
    logic               step_needed;
    logic signed [25:0] fine_set;
    logic [15:0]        step_set;

    assign error       = $signed({1'b0, total}) - $signed({1'b0, LONG_TARGET});
    assign miss        = error[11] ? 11'(-error) : error[10:0];
    assign step_needed = (miss > {3'd0, step_counts}) && (steps < 2'(MAX_STEPS));
    assign fine_set    = 26'sh8000 + fine_codes(error);
    assign step_set    = ({12'd0, bit_difference[3:0]} << 12) + ({12'd0, bit_difference[3:0]} << 9)
                       + ({12'd0, bit_difference[3:0]} << 8) + ({12'd0, bit_difference[3:0]} << 7);

    // ==========================================================================
    // Sequence
    // ==========================================================================

    // The band step is taken by the registers on the edge that ends its
    // window, so the search does not keep it. The fine code and the end of
    // the search are registered, to keep the count's sums off the filter's
    // load path.
    logic no_edges;
    logic correct_end;
    logic at_end;
    logic finished;
    logic failed;

    assign no_edges        = window_end && (total == 11'd0);
    assign correct_end     = window_end && !no_edges && (phase == CORRECT);
    assign at_end          = (!error[11] && coarse == 6'd63) || (error[11] && coarse == 6'd0);
    assign band_step_ready = window_end && !no_edges && (phase == SEARCH) && (bit_index == 3'd0);
    assign band_step       = (bit_difference < 11'd3) ? STEP_LEAST :
                             (bit_difference > 11'd4) ? STEP_MOST : step_set;

    // Running out of bands at either end, or a fine set beyond the bank, is
    // a calibration failure
    // The amplitude read at the count's end may ask for it again, so the
    // test of a last count is made on the count alone
    assign finishing = count_end && (phase == CORRECT) && (total != 11'd0) && !step_needed
                    && !(fine_set < 0 || fine_set > 26'sh00FFFF);
    assign finished  = finishing && !again;
    assign failed   = no_edges
               || (correct_end && step_needed && at_end)
               || (correct_end && !step_needed && (fine_set < 0 || fine_set > 26'sh00FFFF));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            bit_index   <= 3'd5;
            steps       <= 2'd0;
            cycle       <= 9'd0;
            count       <= 11'd0;
            count_bit1  <= 11'd0;
            step_counts <= 8'd1;
            coarse      <= 6'd32;
            fine_value  <= 16'h8000;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (stop) begin
            phase <= IDLE;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else if (start) begin
            done      <= 1'b0;
            fail      <= 1'b0;
            phase     <= SEARCH;
            bit_index <= 3'd5;
            steps     <= 2'd0;
            cycle     <= 9'd0;
            count     <= 11'd0;
            coarse    <= 6'd32;
        end else if (phase != IDLE) begin
            done  <= finished;
            fail  <= failed;
            if (finished)
                fine_value <= fine_set[15:0];
            cycle <= (count_end || hold) ? 9'd0 : cycle + 9'd1;
            count <= (count_end || hold) ? 11'd0 : (counting ? total : count);

            if (no_edges) begin
                phase <= IDLE;

            end else if (window_end && phase == SEARCH) begin
                coarse <= search_next;
                if (bit_index == 3'd1)
                    count_bit1 <= total;
                if (bit_index == 3'd0) begin
                    step_counts <= (bit_difference == 11'd0) ? 8'd1 :
                                   (bit_difference > 11'd255) ? 8'd255 : bit_difference[7:0];
                    phase       <= CORRECT;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end

            end else if (correct_end) begin
                if (step_needed && !at_end) begin
                    coarse <= error[11] ? coarse - 6'd1 : coarse + 6'd1;
                    steps  <= steps + 2'd1;
                end else begin
                    phase <= IDLE;
                end
            end
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
        end
    end

endmodule
