// ==============================================================================
// fine_decoder.sv    Fine code to binary and unary bank lines
// ==============================================================================

module fine_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code_next,
    output logic [3:0]  fine_bin,
    output logic [15:1] fine_unary
);

    // Thermometer of the top nibble
    logic [15:1] unary_next;

    always_comb begin
        for (int line = 1; line <= 15; line++)
            unary_next[line] = (code_next[7:4] >= line[3:0]);
    end

    // One flop a line, reset to mid-scale (code 128)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_bin   <= 4'd0;
            fine_unary <= 15'h00FF;
        end else begin
            fine_bin   <= code_next[3:0];
            fine_unary <= unary_next;
        end
    end

endmodule
