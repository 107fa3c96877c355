// ==============================================================================
// loop_filter.sv    Three-gear PI filter with sigma-delta fine code
// ==============================================================================

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic [15:0] kp,
    input  logic [15:0] ki,
    input  logic [1:0]  hold_when,
    input  logic        kick,
    input  logic [15:0] kick_centre,
    input  logic [15:0] kick_last,
    input  logic [15:0] kick_before,
    input  logic [1:0]  load_when,
    input  logic [15:0] load_value,
    output logic [15:0] integrator,
    output logic [15:0] applied,
    input  logic [15:0] span_reference,
    output logic [1:0][17:0] offset_when,
    output logic [7:0]  fine,
    output logic [1:0][7:0] fine_next_when
);

    // ==========================================================================
    // Both outcomes of the decision
    // ==========================================================================

    // early comes from a flop on the falling ref edge, so it has half a period
    // to reach the flops. Each outcome is worked out from the registers over
    // the whole period, and early only selects one of them (index 1 early).
    logic [1:0][15:0] integrator_next;
    logic [1:0][15:0] applied_when;
    logic [1:0][4:0]  dither_next;
    logic [4:0]       dither;

    // Code before the dither as the fine lines carry it on average, the next
    // dither and the fine code, from a first-order sigma-delta on the top 5
    // fraction bits. The 3 lowest fraction bits are below the dither
    // resolution and are dropped.
    function automatic logic [28:0] dithered(input logic signed [17:0] target, input logic [4:0] residue);
        logic [5:0]         dither_sum;
        logic signed [10:0] whole;
        logic [15:0]        code;
        logic [7:0]         lines;

        code       = target[17] ? 16'h0000 :
                     target[16] ? 16'hFFFF :
                                  target[15:0];
        dither_sum = {1'b0, residue} + {1'b0, target[7:3]};
        whole      = $signed({target[17], target[17:8]}) + $signed({10'b0, dither_sum[5]});
        lines      = whole[10]            ? 8'd0   :
                     (whole[9:8] != 2'd0) ? 8'd255 :
                                            whole[7:0];
        dithered   = {code, dither_sum[4:0], lines};
    endfunction

    logic [28:0] loaded_code;

    assign loaded_code = dithered($signed({2'b00, load_value}), dither);

    logic signed [19:0] landing_wide;

    assign landing_wide = $signed({3'b000, kick_centre, 1'b0}) + $signed({4'b0000, kick_centre})
                        - $signed({4'b0000, kick_last}) - $signed({4'b0000, kick_before});

    for (genvar outcome = 0; outcome < 2; outcome++) begin : decided

        // Integrator step, saturated to 0.0 .. 255.996, or held while the
        // proportional path alone pulls in a phase error
        logic signed [17:0] stepped;

        if (outcome == 1) begin : up
            assign stepped = $signed({2'b00, integrator}) + $signed({2'b00, ki});
        end else begin : down
            assign stepped = $signed({2'b00, integrator}) - $signed({2'b00, ki});
        end

        assign integrator_next[outcome] = hold_when[outcome] ? integrator :
                                          stepped[17]        ? 16'h0000   :
                                          stepped[16]        ? 16'hFFFF   :
                                                               stepped[15:0];

        // Proportional kick around the integrator, or the loaded value. On a
        // gear change the code of that cycle is the landing code, 3 x centre
        // less the last two applied codes and saturated, with half a kick.
        // The kick is added to every candidate of the integrator step and of
        // the landing at once, so that one adder is in each path and the
        // inner carries only select.
        logic signed [17:0] free;
        logic signed [17:0] held;
        logic signed [17:0] floor;
        logic signed [17:0] ceiling;
        logic signed [17:0] free_offset;
        logic signed [17:0] held_offset;
        logic signed [17:0] floor_offset;
        logic signed [17:0] ceiling_offset;
        logic signed [17:0] chosen_offset;
        logic signed [17:0] sum;
        logic signed [17:0] landed;
        logic signed [17:0] kicked;
        logic [7:0]         fine_sum;

        if (outcome == 1) begin : kick_up
            assign free    = $signed({2'b00, integrator}) + $signed({2'b00, ki}) + $signed({2'b00, kp});
            assign held    = $signed({2'b00, integrator}) + $signed({2'b00, kp});
            assign floor   = $signed({2'b00, kp});
            assign ceiling = $signed(18'h0FFFF) + $signed({2'b00, kp});
            assign free_offset    = $signed({2'b00, integrator}) + $signed({2'b00, ki}) + $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign held_offset    = $signed({2'b00, integrator}) + $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign floor_offset   = $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign ceiling_offset = $signed(18'h0FFFF) + $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign landed  = 18'(landing_wide + $signed({5'b00000, kp[15:1]}));
            assign kicked  = landing_wide[18]              ? $signed({3'b000, kp[15:1]}) :
                             (landing_wide[17:16] != 2'b00) ? $signed(18'h0FFFF) + $signed({3'b000, kp[15:1]}) :
                                                              landed;
        end else begin : kick_down
            assign free    = $signed({2'b00, integrator}) - $signed({2'b00, ki}) - $signed({2'b00, kp});
            assign held    = $signed({2'b00, integrator}) - $signed({2'b00, kp});
            assign floor   = -$signed({2'b00, kp});
            assign ceiling = $signed(18'h0FFFF) - $signed({2'b00, kp});
            assign free_offset    = $signed({2'b00, integrator}) - $signed({2'b00, ki}) - $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign held_offset    = $signed({2'b00, integrator}) - $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign floor_offset   = -$signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign ceiling_offset = $signed(18'h0FFFF) - $signed({2'b00, kp}) - $signed({2'b00, span_reference});
            assign landed  = 18'(landing_wide - $signed({5'b00000, kp[15:1]}));
            assign kicked  = landing_wide[18]              ? -$signed({3'b000, kp[15:1]}) :
                             (landing_wide[17:16] != 2'b00) ? $signed(18'h0FFFF) - $signed({3'b000, kp[15:1]}) :
                                                              landed;
        end

        assign sum = hold_when[outcome] ? held    :
                     stepped[17]        ? floor   :
                     stepped[16]        ? ceiling :
                                          free;

        // Code of the tracking path alone, before any load and saturated, less
        // the sequencer's reference, with the reference in every candidate
        assign chosen_offset = hold_when[outcome] ? held_offset    :
                               stepped[17]        ? floor_offset   :
                               stepped[16]        ? ceiling_offset :
                                                    free_offset;

        assign offset_when[outcome] = sum[17] ? -$signed({2'b00, span_reference}) :
                                              sum[16] ? $signed(18'h0FFFF) - $signed({2'b00, span_reference}) :
                                                        chosen_offset;

        // Each target is dithered on its own, so that a late load only selects
        logic [28:0] tracking_code;
        logic [28:0] kicked_code;
        logic [28:0] chosen_code;

        assign tracking_code = dithered(sum, dither);
        assign kicked_code   = dithered(kicked, dither);
        assign chosen_code   = !load_when[outcome] ? tracking_code :
                               kick                ? kicked_code   :
                                                     loaded_code;

        assign applied_when[outcome] = chosen_code[28:13];
        assign dither_next[outcome]  = chosen_code[12:8];
        assign fine_sum              = chosen_code[7:0];

        // Next value of the fine register, which fine_decoder registers alongside
        assign fine_next_when[outcome] = (load_when[outcome] || enable) ? fine_sum : fine;
    end

    // ==========================================================================
    // State
    // ==========================================================================

    // The decision passes an if, so an unknown early in simulation counts as
    // late and never reaches the integrator as X.
    logic decision;

    always_comb begin
        if (early)
            decision = 1'b1;
        else
            decision = 1'b0;
    end

    assign applied = applied_when[decision];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= 16'h8000;
            dither     <= 5'd0;
            fine       <= 8'd128;
        end else if (load_when[decision] || enable) begin
            integrator <= load_when[decision] ? load_value : integrator_next[decision];
            dither     <= dither_next[decision];
            fine       <= fine_next_when[decision];
        end
    end

endmodule
