// ==============================================================================
// nokit_netlist.v    pll_ctrl ports around a cell of no kit
// ==============================================================================

module pll_ctrl (
    input         ref_clk,
    input         rst_n,
    input         cfg_sel,
    input         cfg_write,
    input  [3:0]  cfg_addr,
    input  [15:0] cfg_wdata,
    output [15:0] cfg_rdata,
    output        lock,
    output        cal_fail,
    input         early,
    input         tap,
    output [5:0]  coarse,
    output [3:0]  fine_bin,
    output [15:1] fine_unary,
    output        dco_en,
    output        bias_en,
    output        div_rst
);

    nokit_inv_1 u0 (.A(ref_clk), .Y(lock));

endmodule
