// ==============================================================================
// fb_counter.sv    Tap edge counter with Gray crossing into ref_clk
// ==============================================================================

module fb_counter (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       rst_n,
    input  logic       tap,
    output logic [2:0] edges
);

    // ==========================================================================
    // Tap domain
    // ==========================================================================

    logic [1:0] tap_reset_sync;
    logic       tap_reset_n;

    always_ff @(posedge tap or negedge rst_n) begin
        if (!rst_n)
            tap_reset_sync <= 2'b00;
        else
            tap_reset_sync <= {tap_reset_sync[0], 1'b1};
    end

    assign tap_reset_n = tap_reset_sync[1];

    // Rising and falling edges are counted apart, because no flop takes both
    logic [3:0] rise_count;
    logic [3:0] fall_count;
    logic [3:0] rise_next;
    logic [3:0] fall_next;
    logic [3:0] rise_gray;
    logic [3:0] fall_gray;

    assign rise_next = rise_count + 4'd1;
    assign fall_next = fall_count + 4'd1;

    always_ff @(posedge tap or negedge tap_reset_n) begin
        if (!tap_reset_n) begin
            rise_count <= 4'd0;
            rise_gray  <= 4'd0;
        end else begin
            rise_count <= rise_next;
            rise_gray  <= rise_next ^ (rise_next >> 1);
        end
    end

    // The falling-edge counter leaves reset half a tap period after the
    // rising one, a 2 ns path inside one clock.
    always_ff @(negedge tap or negedge tap_reset_n) begin
        if (!tap_reset_n) begin
            fall_count <= 4'd0;
            fall_gray  <= 4'd0;
        end else begin
            fall_count <= fall_next;
            fall_gray  <= fall_next ^ (fall_next >> 1);
        end
    end

    // ==========================================================================
    // Synchroniser into ref_clk
    // ==========================================================================

    logic [3:0] rise_meta;
    logic [3:0] rise_sync;
    logic [3:0] fall_meta;
    logic [3:0] fall_sync;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_meta <= 4'd0;
            rise_sync <= 4'd0;
            fall_meta <= 4'd0;
            fall_sync <= 4'd0;
        end else begin
            rise_meta <= rise_gray;
            rise_sync <= rise_meta;
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
        end
    end

    // ==========================================================================
    // Edges in the last ref_clk cycle
    // ==========================================================================

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    logic [3:0] rise_binary;
    logic [3:0] fall_binary;
    logic [3:0] rise_last;
    logic [3:0] fall_last;
    logic [3:0] rise_delta;
    logic [3:0] fall_delta;
    logic [4:0] edge_sum;

    assign rise_binary = gray_to_binary(rise_sync);
    assign fall_binary = gray_to_binary(fall_sync);
    assign rise_delta  = rise_binary - rise_last;
    assign fall_delta  = fall_binary - fall_last;
    assign edge_sum    = {1'b0, rise_delta} + {1'b0, fall_delta};

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_last <= 4'd0;
            fall_last <= 4'd0;
            edges     <= 3'd0;
        end else begin
            rise_last <= rise_binary;
            fall_last <= fall_binary;
            edges     <= (edge_sum > 5'd7) ? 3'd7 : edge_sum[2:0];
        end
    end

endmodule
