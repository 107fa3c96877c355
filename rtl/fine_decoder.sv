// ==============================================================================
// fine_decoder.sv    Fine code to binary and unary bank lines
// ==============================================================================

module fine_decoder (
    input  logic           clk,
    input  logic           rst_n,
    input  logic [1:0][7:0] code_when,
    input  logic           early,
    input  logic           manual_on,
    input  logic [7:0]     manual_code,
    output logic [3:0]     fine_bin,
    output logic [15:1]    fine_unary
);

    // The select passes an if, so an unknown early in simulation counts as late
    logic decision;

    always_comb begin
        if (early)
            decision = 1'b1;
        else
            decision = 1'b0;
    end

    // Thermometer of the top nibble for both outcomes of the decision and for
    // the manual code, so that early, which arrives half a period late, and
    // the manual override only select
    function automatic logic [15:1] thermometer(input logic [3:0] level);
        for (int line = 1; line <= 15; line++)
            thermometer[line] = (level >= line[3:0]);
    endfunction

    logic [3:0]  bin_next;
    logic [15:1] unary_next;

    assign bin_next   = manual_on ? manual_code[3:0]              :
                        decision  ? code_when[1][3:0]             :
                                    code_when[0][3:0];
    assign unary_next = manual_on ? thermometer(manual_code[7:4]) :
                        decision  ? thermometer(code_when[1][7:4]) :
                                    thermometer(code_when[0][7:4]);

    // One flop a line, reset to mid-scale (code 128)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_bin   <= 4'd0;
            fine_unary <= 15'h00FF;
        end else begin
            fine_bin   <= bin_next;
            fine_unary <= unary_next;
        end
    end

endmodule
