// ==============================================================================
// span_mean_tb.sv    Every sum and length against the quotient
// ==============================================================================

`timescale 1ns / 1ps

module span_mean_tb;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic [1:0][14:0]   sum;
    logic [1:0][4:0]    length;
    logic               pick;
    logic [15:0]        reference;
    logic [15:0]        estimate;

    span_mean mean (
        .clk         (clk),
        .rst_n       (rst_n),
        .sum_when    (sum),
        .length_when (length),
        .pick        (pick),
        .reference   (reference),
        .estimate    (estimate)
    );

    // Truncated quotient, scaled to 1/256 code and saturated
    function automatic logic [15:0] expected(input integer total, input integer span, input integer code);
        integer quotient;
        integer value;
        quotient = (total < 0 ? -total : total) / span;
        value    = (total < 0) ? code - 8 * quotient : code + 8 * quotient;
        if (value < 0)
            return 16'h0000;
        else if (value > 65535)
            return 16'hFFFF;
        else
            return value[15:0];
    endfunction

    // Rail references, then a fresh one for each sum. The candidate that is
    // not picked is random.
    integer checked = 0;
    integer failed  = 0;
    integer seed    = 20261;
    logic [15:0] code;

    initial begin
        #1 rst_n = 1'b1;
        for (integer span = 8; span <= 31; span++) begin
            for (integer total = -16384; total <= 16383; total++) begin
                for (integer kind = 0; kind < 3; kind++) begin
                    code = (kind == 0) ? 16'h0000 : (kind == 1) ? 16'hFFFF : 16'($random(seed));
                    pick            = 1'($random(seed));
                    sum[pick]       = 15'(total);
                    length[pick]    = 5'(span);
                    sum[!pick]      = 15'($random(seed));
                    length[!pick]   = 5'($random(seed));
                    #1 clk = 1'b1;
                    #1 clk = 1'b0;
                    reference = code;
                    #1;
                    checked++;
                    if (estimate !== expected(total, span, code)) begin
                        failed++;
                        if (failed <= 10)
                            $display("sum %0d length %0d reference %h: %h, expected %h",
                                     total, span, code, estimate, expected(total, span, code));
                    end
                end
            end
        end
        $display("%0d checked, %0d failed", checked, failed);
        $finish(0);
    end

endmodule
