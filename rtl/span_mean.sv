// ==============================================================================
// span_mean.sv    Middle-gear code estimate from a span sum
// ==============================================================================

module span_mean (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [1:0][14:0]   sum_when,
    input  logic [1:0][4:0]    length_when,
    input  logic               pick,
    input  logic [15:0]        reference,
    output logic [15:0]        estimate
);

    // The estimate is the reference plus 8 times the sum over the length,
    // truncated towards zero and saturated (sum in 1/32 code, codes in 1/256).
    // The sum is multiplied by ceil(2^19 / length), which gives exactly the
    // truncated quotient for every 15-bit sum and every length from 8 to 31;
    // a divider would take about 18 ns at the slow corner. A negative sum is
    // rounded up, so that its magnitude is truncated. The reference enters
    // the same sum in 1/32 code, and its last 3 bits are kept apart. Sum and
    // reciprocal are registered here from one of two candidates, so that the
    // estimate of a span is ready in the cycle after its last term and a late
    // pick only selects.

    // ceil(2^19 / length) for the lengths that can close a span
    function automatic logic [16:0] length_reciprocal(input logic [4:0] span_length);
        case (span_length)
            5'd8:  length_reciprocal = 17'd65536;
            5'd9:  length_reciprocal = 17'd58255;
            5'd10: length_reciprocal = 17'd52429;
            5'd11: length_reciprocal = 17'd47663;
            5'd12: length_reciprocal = 17'd43691;
            5'd13: length_reciprocal = 17'd40330;
            5'd14: length_reciprocal = 17'd37450;
            5'd15: length_reciprocal = 17'd34953;
            5'd16: length_reciprocal = 17'd32768;
            5'd17: length_reciprocal = 17'd30841;
            5'd18: length_reciprocal = 17'd29128;
            5'd19: length_reciprocal = 17'd27595;
            5'd20: length_reciprocal = 17'd26215;
            5'd21: length_reciprocal = 17'd24967;
            5'd22: length_reciprocal = 17'd23832;
            5'd23: length_reciprocal = 17'd22796;
            5'd24: length_reciprocal = 17'd21846;
            5'd25: length_reciprocal = 17'd20972;
            5'd26: length_reciprocal = 17'd20165;
            5'd27: length_reciprocal = 17'd19419;
            5'd28: length_reciprocal = 17'd18725;
            5'd29: length_reciprocal = 17'd18079;
            5'd30: length_reciprocal = 17'd17477;
            5'd31: length_reciprocal = 17'd16913;
            default: length_reciprocal = 17'd65536;
        endcase
    endfunction

    logic signed [14:0] sum;
    logic [16:0]        reciprocal;
    logic signed [33:0] scaled;
    logic signed [14:0] mean_code;
    logic [18:0]        unused_scaled;

    logic [16:0] reciprocal_late;
    logic [16:0] reciprocal_early;

    assign reciprocal_late  = length_reciprocal(length_when[0]);
    assign reciprocal_early = length_reciprocal(length_when[1]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum        <= 15'sd0;
            reciprocal <= length_reciprocal(5'd0);
        end else if (pick) begin
            sum        <= sum_when[1];
            reciprocal <= reciprocal_early;
        end else begin
            sum        <= sum_when[0];
            reciprocal <= reciprocal_late;
        end
    end

    assign scaled        = sum * $signed({1'b0, reciprocal})
                         + $signed({2'b00, reference[15:3], 19'd0})
                         + (sum[14] ? 34'sd524287 : 34'sd0);
    assign mean_code     = scaled[33:19];
    assign unused_scaled = scaled[18:0];

    assign estimate = mean_code[14] ? 16'h0000 :
                      mean_code[13] ? 16'hFFFF :
                                      {mean_code[12:0], reference[2:0]};

endmodule
