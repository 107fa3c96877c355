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
//   0    29       ref_clk           0    31       coarse[5]
//   1    28       rst_n             5    26       coarse[0]
//   2    27       early             6    25       fine_bin[3]
//   3    26       tap               9    22       fine_bin[0]
//   4    25       boot              10   21       fine_unary[15]
//   5    24       boot_clk          24   7        fine_unary[1]
//   6    23       cfg_sel           25   6        dco_en
//   7    22       cfg_write         26   5        bias_en
//   8    21       cfg_addr[3]       27   4        div_rst
//   11   18       cfg_addr[0]       28   3        lock
//   12   17       cfg_wdata[15]     29   2        cal_fail
//   27   2        cfg_wdata[0]      30   1        gear[1]
//   28   1        amp_hi            31   0        gear[0]
//   29   0        amp_lo
//
// The tail DAC's code and amp_en stay inside the wrapper, because the
// output vector is at its 32-bit limit. The model reads the code across the
// hierarchy, as it reads gear.
// gear is 0 while idle or calibrating, 1 high, 2 middle and 3 low.

module pll_ctrl_cosim (
    input  logic [29:0] in_bits,
    output logic [31:0] out_bits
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
    logic        amp_hi;
    logic        amp_lo;

    assign {ref_clk, rst_n, early, tap, boot, boot_clk,
            cfg_sel, cfg_write, cfg_addr, cfg_wdata, amp_hi, amp_lo} = in_bits;

    // Boot clock mux
    // The stimulus changes boot only while both clocks are low, which keeps
    // the change-over free of glitches without a synchronising mux.
    logic clock;

    assign clock = boot ? boot_clk : ref_clk;

    logic [15:0] cfg_rdata;
    logic        lock;
    logic        cal_fail;
    logic [5:0]  coarse;
    logic [3:0]  fine_bin;
    logic [15:1] fine_unary;
    logic        dco_en;
    logic        bias_en;
    logic        div_rst;
    logic [5:0]  amp;
    logic        amp_en;

    pll_ctrl dut (
        .ref_clk    (clock),
        .rst_n      (rst_n),
        .cfg_sel    (cfg_sel),
        .cfg_write  (cfg_write),
        .cfg_addr   (cfg_addr),
        .cfg_wdata  (cfg_wdata),
        .cfg_rdata  (cfg_rdata),
        .lock       (lock),
        .cal_fail   (cal_fail),
        .early      (early),
        .tap        (tap),
        .coarse     (coarse),
        .fine_bin   (fine_bin),
        .fine_unary (fine_unary),
        .dco_en     (dco_en),
        .bias_en    (bias_en),
        .div_rst    (div_rst),
        .amp_hi     (amp_hi),
        .amp_lo     (amp_lo),
        .amp        (amp),
        .amp_en     (amp_en)
    );

    // Gear for the plots, read across the hierarchy
    logic [1:0] gear;

    assign gear = dut.gear;

    logic [15:0] unused_rdata;
    assign unused_rdata = cfg_rdata;

    logic [6:0] unused_amp;
    assign unused_amp = {amp, amp_en};

    assign out_bits = {coarse, fine_bin, fine_unary, dco_en, bias_en, div_rst, lock, cal_fail, gear};

endmodule
