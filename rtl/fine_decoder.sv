// ==============================================================================
// fine_decoder.sv    Fine code to binary and unary bank lines
// ==============================================================================

module fine_decoder (
    input  logic           clk,
    input  logic           rst_n,
    input  logic [1:0][7:0] code_when,
    input  logic           early,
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

    // Thermometer of the top nibble for both outcomes of the decision, so that
    // early, which arrives half a period late, only selects
    logic [7:0]  code_early;
    logic [7:0]  code_late;
    logic [15:1] unary_early;
    logic [15:1] unary_late;

    assign code_early = code_when[1];
    assign code_late  = code_when[0];

    always_comb begin
        for (int line = 1; line <= 15; line++) begin
            unary_early[line] = (code_early[7:4] >= line[3:0]);
            unary_late[line]  = (code_late[7:4] >= line[3:0]);
        end
    end

    // One flop a line, reset to mid-scale (code 128)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_bin   <= 4'd0;
            fine_unary <= 15'h00FF;
        end else begin
            fine_bin   <= decision ? code_early[3:0] : code_late[3:0];
            fine_unary <= decision ? unary_early : unary_late;
        end
    end

endmodule
