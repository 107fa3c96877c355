// ==============================================================================
// pll_ctrl_activity.sv    pll_ctrl with a switched activity dump
// ==============================================================================

module pll_ctrl_activity (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        cfg_sel,
    input  logic        cfg_write,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,

    output logic        lock,
    output logic        cal_fail,

    input  logic        early,
    input  logic        tap,
    output logic [5:0]  coarse,
    output logic [3:0]  fine_bin,
    output logic [15:1] fine_unary,
    output logic        dco_en,
    output logic        bias_en,
    output logic        div_rst,

    input  logic        amp_hi,
    input  logic        amp_lo,
    output logic [5:0]  amp,
    output logic        amp_en,

    input  logic        dump
);

    pll_ctrl core (.*);

    // Dump window
    // The dump opens on the rise of dump and the run ends at the window's
    // close. A $dumpoff would write every net as unknown into the file.
    // Icarus leaves unpacked arrays out of a scope's dump, so the RTL run
    // (ACTIVITY_ARRAYS) includes the $dumpvars of the words of the arrays
    // that hold flops, written by activity.py from its ARRAYS.
    string path;

    always @(posedge dump) begin
        if (!$value$plusargs("activity_vcd=%s", path))
            path = "activity.vcd";
        $dumpfile(path);
        $dumpvars(0, core);
`ifdef ACTIVITY_ARRAYS
        `include "activity_arrays.svh"
`endif
    end

endmodule
