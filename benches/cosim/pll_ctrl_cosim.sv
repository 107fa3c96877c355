// ==============================================================================
// pll_ctrl_cosim.sv    d_cosim wrapper of pll_ctrl, bench only
// ==============================================================================
//
// vlnggen reorders separate ports, so the wrapper has exactly one input and
// one output vector. d_cosim pin k is vector bit (msb - k), so pin 0 is the
// first name in each table.
//
//   pin  in bit   signal            pin  out bit  signal
//   ---  -------  ---------------   ---  -------  ---------------
//   0    27       ref_clk           0    19       coarse[5]
//   1    26       rst_n             5    14       coarse[0]
//   2    25       early             6    13       fine[7]
//   3    24       tap               13   6        fine[0]
//   4    23       boot              14   5        dco_en
//   5    22       boot_clk          15   4        bias_en
//   6    21       cfg_sel           16   3        div_rst
//   7    20       cfg_write         17   2        lock
//   8    19       cfg_addr[3]       18   1        cal_fail
//   11   16       cfg_addr[0]       19   0        gear (1 = high)
//   12   15       cfg_wdata[15]
//   27   0        cfg_wdata[0]

module pll_ctrl_cosim (
    input  logic [27:0] in_bits,
    output logic [19:0] out_bits
);

    logic        ref_clk;
    logic        rst_n;
    logic        early;
    logic        tap;
    logic        boot;
    logic        boot_clk;
    logic        cfg_sel;
    logic        cfg_write;
    logic [3:0]  cfg_addr;
    logic [15:0] cfg_wdata;

    assign {ref_clk, rst_n, early, tap, boot, boot_clk,
            cfg_sel, cfg_write, cfg_addr, cfg_wdata} = in_bits;

    // Boot clock mux
    // The stimulus changes boot only while both clocks are low, which keeps
    // the change-over free of glitches without a synchronising mux.
    logic clock;

    assign clock = boot ? boot_clk : ref_clk;

    logic [15:0] cfg_rdata;
    logic        lock;
    logic        cal_fail;
    logic [5:0]  coarse;
    logic [7:0]  fine;
    logic        dco_en;
    logic        bias_en;
    logic        div_rst;

    pll_ctrl dut (
        .ref_clk   (clock),
        .rst_n     (rst_n),
        .cfg_sel   (cfg_sel),
        .cfg_write (cfg_write),
        .cfg_addr  (cfg_addr),
        .cfg_wdata (cfg_wdata),
        .cfg_rdata (cfg_rdata),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .early     (early),
        .tap       (tap),
        .coarse    (coarse),
        .fine      (fine),
        .dco_en    (dco_en),
        .bias_en   (bias_en),
        .div_rst   (div_rst)
    );

    // Gear for the plots, read across the hierarchy
    logic gear;

    assign gear = (dut.state == dut.HIGH);

    logic [15:0] unused_rdata;
    assign unused_rdata = cfg_rdata;

    assign out_bits = {coarse, fine, dco_en, bias_en, div_rst, lock, cal_fail, gear};

endmodule
