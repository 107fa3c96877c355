// ==============================================================================
// loop_filter.sv    Three-gear PI filter with sigma-delta fine code
// ==============================================================================

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic [1:0]  gear,
    input  logic [15:0] kp_high,
    input  logic [15:0] ki_high,
    input  logic [15:0] kp_middle,
    input  logic [15:0] ki_middle,
    input  logic [15:0] kp_low,
    input  logic [15:0] ki_low,
    input  logic        hold,
    input  logic        kick,
    input  logic [15:0] kick_value,
    input  logic        load,
    input  logic [15:0] load_value,
    output logic [15:0] integrator,
    output logic [15:0] applied,
    output logic [7:0]  fine,
    output logic [7:0]  fine_next
);

    localparam logic [1:0] GEAR_HIGH   = 2'd1;
    localparam logic [1:0] GEAR_MIDDLE = 2'd2;

    // Gear select
    logic [15:0] kp;
    logic [15:0] ki;

    always_comb begin
        case (gear)
            GEAR_HIGH:   begin kp = kp_high;   ki = ki_high;   end
            GEAR_MIDDLE: begin kp = kp_middle; ki = ki_middle; end
            default:     begin kp = kp_low;    ki = ki_low;    end
        endcase
    end

    // Integrator step, saturated to 0.0 .. 255.996, or held while the
    // proportional path alone pulls in a phase error
    // The decision passes an if, so an unknown early in simulation counts as
    // late and never reaches the integrator as X.
    logic decision;

    always_comb begin
        if (early)
            decision = 1'b1;
        else
            decision = 1'b0;
    end

    logic signed [17:0] integrator_step;
    logic [15:0]        integrator_next;
    logic signed [17:0] sum;

    assign integrator_step = decision ? $signed({2'b00, integrator}) + $signed({2'b00, ki})
                                      : $signed({2'b00, integrator}) - $signed({2'b00, ki});

    assign integrator_next = hold                ? integrator :
                             integrator_step[17] ? 16'h0000   :
                             integrator_step[16] ? 16'hFFFF   :
                                                   integrator_step[15:0];

    // Proportional kick around the integrator, or the loaded value. On a gear
    // change the code of that cycle is the sequencer's landing code with half
    // a kick.
    logic signed [17:0] kicked;
    logic signed [17:0] target;

    assign sum     = decision ? $signed({2'b00, integrator_next}) + $signed({2'b00, kp})
                              : $signed({2'b00, integrator_next}) - $signed({2'b00, kp});
    assign kicked  = decision ? $signed({2'b00, kick_value}) + $signed({3'b000, kp[15:1]})
                              : $signed({2'b00, kick_value}) - $signed({3'b000, kp[15:1]});
    assign target  = !load ? sum    :
                     kick  ? kicked :
                             $signed({2'b00, load_value});

    // Code before the dither, as the fine lines carry it on average
    assign applied = target[17] ? 16'h0000 :
                     target[16] ? 16'hFFFF :
                                  target[15:0];

    // First-order sigma-delta on the top 5 fraction bits
    // The 3 lowest fraction bits are below the dither resolution and are dropped.
    logic [2:0]         unused_fraction;
    logic [4:0]         dither;
    logic [5:0]         dither_sum;
    logic signed [10:0] whole;
    logic [7:0]         fine_sum;

    assign unused_fraction = target[2:0];
    assign dither_sum      = {1'b0, dither} + {1'b0, target[7:3]};
    assign whole           = $signed({target[17], target[17:8]}) + $signed({10'b0, dither_sum[5]});

    assign fine_sum = whole[10]            ? 8'd0   :
                      (whole[9:8] != 2'd0) ? 8'd255 :
                                             whole[7:0];

    // Next value of the fine register, which fine_decoder registers alongside
    assign fine_next = (load || enable) ? fine_sum : fine;

    // State
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= 16'h8000;
            dither     <= 5'd0;
            fine       <= 8'd128;
        end else if (load || enable) begin
            integrator <= load ? load_value : integrator_next;
            dither     <= dither_sum[4:0];
            fine       <= fine_next;
        end
    end

endmodule
