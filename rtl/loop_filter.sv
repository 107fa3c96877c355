// ==============================================================================
// loop_filter.sv    Two-gear PI filter with sigma-delta fine code
// ==============================================================================

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic        gear,
    input  logic [15:0] kp_high,
    input  logic [15:0] ki_high,
    input  logic [15:0] kp_low,
    input  logic [15:0] ki_low,
    input  logic        load,
    input  logic [15:0] load_value,
    output logic [15:0] integrator,
    output logic [7:0]  fine
);

    // Gear select
    logic [15:0] kp;
    logic [15:0] ki;

    assign kp = gear ? kp_high : kp_low;
    assign ki = gear ? ki_high : ki_low;

    // Integrator step, saturated to 0.0 .. 255.996
    logic signed [17:0] integrator_step;
    logic [15:0]        integrator_next;

    assign integrator_step = early ? $signed({2'b00, integrator}) + $signed({2'b00, ki})
                                   : $signed({2'b00, integrator}) - $signed({2'b00, ki});

    assign integrator_next = integrator_step[17]    ? 16'h0000 :
                             integrator_step[16]    ? 16'hFFFF :
                                                      integrator_step[15:0];

    // Proportional kick around the integrator
    logic signed [17:0] sum;

    assign sum = load  ? $signed({2'b00, load_value}) :
                 early ? $signed({2'b00, integrator_next}) + $signed({2'b00, kp}) :
                         $signed({2'b00, integrator_next}) - $signed({2'b00, kp});

    // First-order sigma-delta on the top 5 fraction bits
    // The 3 lowest fraction bits are below the dither resolution and are dropped.
    logic [2:0]         unused_fraction;
    logic [4:0]         dither;
    logic [5:0]         dither_sum;
    logic signed [10:0] whole;
    logic [7:0]         fine_next;

    assign unused_fraction = sum[2:0];
    assign dither_sum      = {1'b0, dither} + {1'b0, sum[7:3]};
    assign whole           = $signed({sum[17], sum[17:8]}) + $signed({10'b0, dither_sum[5]});

    assign fine_next = whole[10]           ? 8'd0   :
                       (whole[9:8] != 2'd0) ? 8'd255 :
                                              whole[7:0];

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
