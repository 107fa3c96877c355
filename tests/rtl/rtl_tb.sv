// ==============================================================================
// rtl_tb.sv    Self-checking testbench of the PLL logic
// ==============================================================================

`timescale 1ns / 1ps

module rtl_tb;

    // ==========================================================================
    // Bookkeeping
    // ==========================================================================

    integer passed = 0;
    integer failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL %s", name);
        end
    endtask

    // Reference clock, 125 MHz
    logic clk = 1'b0;
    always #4 clk = ~clk;

    // Fine code from the bank lines
    function automatic integer code_of(input logic [3:0] bin, input logic [15:1] unary);
        integer total;
        total = bin;
        for (int line = 1; line <= 15; line++)
            total = total + (unary[line] ? 16 : 0);
        return total;
    endfunction

    // ==========================================================================
    // loop_filter instance
    // ==========================================================================

    logic        loop_rst_n = 1'b0;
    logic        loop_enable = 1'b0;
    logic        loop_early = 1'b0;
    logic [1:0]  loop_gear = 2'd1;
    logic [15:0] loop_kp_high = 16'h1000;
    logic [15:0] loop_ki_high = 16'h0100;
    logic [15:0] loop_kp_middle = 16'h0200;
    logic [15:0] loop_ki_middle = 16'h0020;
    logic [15:0] loop_kp_low = 16'h0028;
    logic [15:0] loop_ki_low = 16'h0004;
    logic        loop_hold = 1'b0;
    logic        loop_load = 1'b0;
    logic        loop_kick = 1'b0;
    logic [15:0] loop_load_value = 16'h0000;
    logic [15:0] loop_integrator;
    logic [7:0]  loop_code_up;
    logic [7:0]  loop_code_down;
    logic [3:0]  loop_bin;
    logic [15:1] loop_unary;
    integer      loop_fine;

    loop_filter filter (
        .clk        (clk),
        .rst_n      (loop_rst_n),
        .enable     (loop_enable),
        .early      (loop_early),
        .kp         ((loop_gear == 2'd1) ? loop_kp_high : (loop_gear == 2'd2) ? loop_kp_middle : loop_kp_low),
        .ki         ((loop_gear == 2'd1) ? loop_ki_high : (loop_gear == 2'd2) ? loop_ki_middle : loop_ki_low),
        .hold       (loop_hold),
        .load       (loop_load),
        .kick       (loop_kick),
        .load_value (loop_load_value),
        .integrator (loop_integrator),
        .code_up    (loop_code_up),
        .code_down  (loop_code_down)
    );

    // The filter's own fine lines, wired as in pll_ctrl
    fine_decoder loop_lines (
        .clk         (clk),
        .rst_n       (loop_rst_n),
        .enable      (loop_enable || loop_load),
        .code_up     (loop_code_up),
        .code_down   (loop_code_down),
        .early       (loop_early),
        .manual_on   (1'b0),
        .manual_code (8'd0),
        .fine_bin    (loop_bin),
        .fine_unary  (loop_unary)
    );

    assign loop_fine = code_of(loop_bin, loop_unary);

    // Inputs change on the falling edge, outputs are read 1 ns after the rising edge
    task automatic filter_load(input logic [15:0] value);
        @(negedge clk);
        loop_enable     = 1'b0;
        loop_load       = 1'b1;
        loop_load_value = value;
        @(posedge clk);
        #1;
        @(negedge clk);
        loop_load       = 1'b0;
    endtask

    task automatic filter_step(input logic decision);
        @(negedge clk);
        loop_enable = 1'b1;
        loop_early  = decision;
        @(posedge clk);
        #1;
    endtask

    // ==========================================================================
    // fine_decoder instance
    // ==========================================================================

    logic        decoder_enable = 1'b0;
    logic        decoder_early = 1'b0;
    logic [7:0]  decoder_up = 8'd0;
    logic [7:0]  decoder_down = 8'd0;
    logic [3:0]  decoder_bin;
    logic [15:1] decoder_unary;

    fine_decoder decoder (
        .clk         (clk),
        .rst_n       (loop_rst_n),
        .enable      (decoder_enable),
        .code_up     (decoder_up),
        .code_down   (decoder_down),
        .early       (decoder_early),
        .manual_on   (1'b0),
        .manual_code (8'd0),
        .fine_bin    (decoder_bin),
        .fine_unary  (decoder_unary)
    );

    // ==========================================================================
    // pll_ctrl instance
    // ==========================================================================

    logic        rst_n = 1'b0;
    logic        cfg_sel = 1'b0;
    logic        cfg_write = 1'b0;
    logic [3:0]  cfg_addr = 4'h0;
    logic [15:0] cfg_wdata = 16'h0000;
    logic [15:0] cfg_rdata;
    logic        lock;
    logic        cal_fail;
    logic        early = 1'b0;
    logic        tap = 1'b0;
    logic [5:0]  coarse;
    logic [3:0]  fine_bin;
    logic [15:1] fine_unary;
    logic        dco_en;
    logic        bias_en;
    logic        div_rst;
    logic [5:0]  amp;
    logic        amp_en;

    pll_ctrl dut (
        .ref_clk    (clk),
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
        .amp_hi     (1'b0),
        .amp_lo     (1'b1),
        .amp        (amp),
        .amp_en     (amp_en)
    );

    integer fine;
    assign fine = code_of(fine_bin, fine_unary);

    // Tap at 250 MHz while enabled, edges 1 ns off the ref edges
    logic tap_run = 1'b0;
    always begin
        #1;
        while (1) begin
            #2;
            if (tap_run)
                tap = ~tap;
        end
    end

    task automatic reg_write(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        cfg_sel   = 1'b1;
        cfg_write = 1'b1;
        cfg_addr  = addr;
        cfg_wdata = data;
        @(posedge clk);
        #1;
        @(negedge clk);
        cfg_sel   = 1'b0;
        cfg_write = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] addr, output logic [15:0] data);
        @(negedge clk);
        cfg_sel   = 1'b1;
        cfg_write = 1'b0;
        cfg_addr  = addr;
        #1;
        data      = cfg_rdata;
        cfg_sel   = 1'b0;
    endtask

    task automatic ctrl_reset();
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    // Presets, then enable with warm start. The write leaves the bus on the
    // falling edge after the enable, so the next rising edge is the first
    // (discarded) decision.
    task automatic warm_start(input logic [5:0] coarse_code, input logic [15:0] integrator,
                              input logic [1:0] gear, input logic [7:0] window);
        reg_write(4'h1, {10'd0, coarse_code});
        reg_write(4'h2, integrator);
        reg_write(4'h3, {14'd0, gear});
        reg_write(4'h8, {8'd0, window});
        reg_write(4'hB, 16'h4000);
        reg_write(4'h0, 16'h0003);
    endtask

    // Decision at the next rising edge, sampled 1 ns after it
    task automatic decide(input logic decision);
        early = decision;
        @(posedge clk);
        #1;
        @(negedge clk);
    endtask

    // ==========================================================================
    // Middle-gear estimates
    // ==========================================================================

    // Each estimate is compared with the mean of the codes that the filter
    // applied over its span, from the decision at span_opens to the one before
    // span_closes. With the reset gains every applied code is a multiple of
    // 1/32 code, so only the quotient's truncation separates the two.
    real    applied_code;
    integer applied_up;
    integer applied_down;
    real    span_total = 0.0;
    integer span_decisions = 0;
    real    span_mean = 0.0;
    logic   span_counting = 1'b0;
    logic   estimate_seen = 1'b0;
    integer estimates = 0;
    integer estimates_off = 0;
    real    estimate_error;
    real    estimate_worst = 0.0;

    // Applied code of each outcome, as the filter's sums form it before the
    // sigma-delta residue is added
    always_comb begin
        if (dut.filter.load) begin
            applied_up   = dut.filter.load_value + (dut.filter.kick ? dut.filter.kp / 2 : 0);
            applied_down = dut.filter.load_value - (dut.filter.kick ? dut.filter.kp / 2 : 0);
        end else if (dut.filter.hold) begin
            applied_up   = dut.filter.integrator + dut.filter.kp;
            applied_down = dut.filter.integrator - dut.filter.kp;
        end else begin
            applied_up   = dut.filter.integrator + dut.filter.ki + dut.filter.kp;
            applied_down = dut.filter.integrator - dut.filter.ki - dut.filter.kp;
        end
    end

    always @(posedge clk) begin
        applied_code = $itor((early === 1'b1) ? applied_up : applied_down) / 256.0;
        #1;
        if (dut.state != 4'd6) begin
            span_counting = 1'b0;
        end else if (dut.sequencer.span_closes) begin
            span_counting = 1'b0;
            span_mean     = span_total / span_decisions;
        end else if (dut.sequencer.span_opens) begin
            span_counting  = 1'b1;
            span_total     = applied_code;
            span_decisions = 1;
        end else if (span_counting && dut.took) begin
            span_total     = span_total + applied_code;
            span_decisions = span_decisions + 1;
        end

        // The estimate is stored in centre_hold on the edge that raises estimate_ok
        if (dut.sequencer.estimate_ok && !estimate_seen) begin
            estimate_error = $itor(dut.sequencer.centre_hold) / 256.0 - span_mean;
            if (estimate_error < 0.0)
                estimate_error = -estimate_error;
            if (estimate_error > estimate_worst)
                estimate_worst = estimate_error;
            if (estimate_error >= 1.0 / 32.0)
                estimates_off = estimates_off + 1;
            estimates = estimates + 1;
        end
        estimate_seen = dut.sequencer.estimate_ok;
    end

    // ==========================================================================
    // Cases
    // ==========================================================================

    integer      i;
    integer      code;
    integer      count_high;
    integer      count_low;
    integer      count_other;
    integer      shift_cycle;
    integer      low_cycle;
    logic [15:0] value;
    logic [15:0] expected [0:15];
    logic        group_ok;
    logic        seen;
    real         phase_ps;
    real         lock_code;
    real         worst_ps;
    real         low_start;
    real         centre_code;
    logic        decision;
    integer      edge_total;
    integer      line_code;

    initial begin
        repeat (2) @(negedge clk);
        loop_rst_n = 1'b1;

        // Sign: early raises the code
        loop_gear = 2'd1;
        filter_load(16'h8000);
        filter_step(1'b1);
        check(loop_integrator == 16'h8100 && loop_fine == 8'd145, "sign, early raises integrator and fine");
        filter_step(1'b0);
        check(loop_integrator == 16'h8000 && loop_fine == 8'd112, "sign, late lowers integrator and fine");

        // Fractional ki of 1/64 with kp at 0
        loop_gear   = 2'd3;
        loop_kp_low = 16'h0000;
        loop_ki_low = 16'h0004;
        filter_load(16'h6400);
        for (i = 0; i < 32; i = i + 1)
            filter_step(1'b1);
        check(loop_integrator == 16'h6480, "fractional ki, 32 early decisions give 0.5 LSB");
        for (i = 0; i < 32; i = i + 1)
            filter_step(1'b1);
        check(loop_integrator == 16'h6500, "fractional ki, 64 early decisions give exactly 1 LSB");
        check(loop_fine == 8'd101, "fractional ki, fine code follows the integrator");
        for (i = 0; i < 64; i = i + 1)
            filter_step(1'b0);
        check(loop_integrator == 16'h6400, "fractional ki, 64 late decisions return exactly");
        for (i = 0; i < 64; i = i + 1)
            filter_step(i % 2 == 0);
        check(loop_integrator == 16'h6400, "fractional ki, alternating decisions hold");

        // Sigma-delta mean
        loop_ki_low = 16'h0000;
        filter_load(16'h6440);
        count_high  = 0;
        count_low   = 0;
        count_other = 0;
        group_ok    = 1'b1;
        for (i = 0; i < 64; i = i + 1) begin
            filter_step(i % 2 == 0);
            if (loop_fine == 8'd101)
                count_high = count_high + 1;
            else if (loop_fine == 8'd100)
                count_low = count_low + 1;
            else
                count_other = count_other + 1;
            if (i % 4 == 3) begin
                if (count_high != (i + 1) / 4)
                    group_ok = 1'b0;
            end
        end
        check(count_high == 16 && count_low == 48 && count_other == 0,
              "sigma-delta, fraction 0.25 gives the upper code 16 times in 64");
        check(group_ok, "sigma-delta, fraction 0.25 gives one upper code in every 4");

        filter_load(16'h64C0);
        count_high = 0;
        for (i = 0; i < 64; i = i + 1) begin
            filter_step(1'b1);
            if (loop_fine == 8'd101)
                count_high = count_high + 1;
        end
        check(count_high == 48, "sigma-delta, fraction 0.75 gives the upper code 48 times in 64");

        // Proportional gain below one step acts on average
        loop_kp_low = 16'h0028;
        filter_load(16'h6400);
        count_high = 0;
        for (i = 0; i < 64; i = i + 1) begin
            filter_step(1'b1);
            if (loop_fine == 8'd101)
                count_high = count_high + 1;
        end
        check(count_high == 10, "sigma-delta, kp of 5/32 gives 10 upper codes in 64");
        loop_kp_low = 16'h0028;
        loop_ki_low = 16'h0004;

        // Saturation at the top
        loop_gear = 2'd1;
        filter_load(16'hFF00);
        for (i = 0; i < 3; i = i + 1)
            filter_step(1'b1);
        check(loop_integrator == 16'hFFFF, "saturation, integrator holds at the top");
        check(loop_fine == 8'd255, "saturation, fine code clamps at 255");
        filter_step(1'b0);
        check(loop_integrator == 16'hFEFF, "saturation, first late decision leaves the top by ki");

        // Saturation at the bottom
        filter_load(16'h0080);
        for (i = 0; i < 3; i = i + 1)
            filter_step(1'b0);
        check(loop_integrator == 16'h0000, "saturation, integrator holds at the bottom");
        check(loop_fine == 8'd0, "saturation, fine code clamps at 0");
        filter_step(1'b1);
        check(loop_integrator == 16'h0100 && loop_fine == 8'd17, "saturation, first early decision leaves the bottom");

        // Held integrator, proportional path alone
        loop_gear = 2'd1;
        filter_load(16'h8000);
        loop_hold = 1'b1;
        @(negedge clk);
        loop_enable = 1'b1;
        loop_early  = 1'b1;
        #1;
        check(loop_code_up == 8'd144 && loop_code_down == 8'd112, "hold, both outcomes one kp either side of the held integrator");
        @(posedge clk);
        #1;
        check(loop_integrator == 16'h8000 && loop_fine == 8'd144, "hold, early kicks the code with the integrator held");
        filter_step(1'b0);
        check(loop_integrator == 16'h8000 && loop_fine == 8'd112, "hold, late kicks the code with the integrator held");
        loop_hold = 1'b0;

        // Load alone, with no proportional step
        @(negedge clk);
        loop_enable     = 1'b1;
        loop_early      = 1'b1;
        loop_load       = 1'b1;
        loop_load_value = 16'h7A00;
        @(posedge clk);
        #1;
        check(loop_integrator == 16'h7A00 && loop_fine == 8'd122, "load, integrator and code at the loaded value with no kp step");

        // Gear-change load with half a kick of the old gear around the landing code
        @(negedge clk);
        loop_early = 1'b0;
        loop_kick  = 1'b1;
        @(posedge clk);
        #1;
        check(loop_integrator == 16'h7A00 && loop_fine == 8'd114,
              "kick, late: integrator loaded and the code of that cycle at the landing code less half of kp");
        @(negedge clk);
        loop_early = 1'b1;
        @(posedge clk);
        #1;
        check(loop_integrator == 16'h7A00 && loop_fine == 8'd130,
              "kick, early: integrator loaded and the code of that cycle at the landing code plus half of kp");
        @(negedge clk);
        loop_enable = 1'b0;
        loop_load   = 1'b0;
        loop_kick   = 1'b0;
        filter_step(1'b1);
        check(loop_integrator == 16'h7B00 && loop_fine == 8'd139, "kick, next decision acts from the loaded integrator");

        // Decoder lines for every code, taken from either outcome
        group_ok = 1'b1;
        decoder_enable = 1'b1;
        for (code = 0; code < 512; code = code + 1) begin
            @(negedge clk);
            decoder_early = code[8];
            decoder_up    = code[8] ? code[7:0] : ~code[7:0];
            decoder_down  = code[8] ? ~code[7:0] : code[7:0];
            @(posedge clk);
            #1;
            if (code_of(decoder_bin, decoder_unary) != code % 256)
                group_ok = 1'b0;
            for (int line = 1; line <= 15; line++)
                if (decoder_unary[line] != (code[7:4] >= line))
                    group_ok = 1'b0;
        end
        check(group_ok, "decoder, every code gives its binary and unary lines, early from code_up and late from code_down");
        @(negedge clk);
        decoder_enable = 1'b0;
        decoder_up     = 8'd0;
        decoder_down   = 8'd0;
        @(posedge clk);
        #1;
        check(code_of(decoder_bin, decoder_unary) == 255, "decoder, lines held while disabled");

        // Register reset values
        ctrl_reset();
        expected[0]  = 16'h0000;  expected[1]  = 16'h2020;  expected[2]  = 16'h8000;
        expected[3]  = 16'h0001;  expected[4]  = 16'h00C1;  expected[5]  = 16'h0081;
        expected[6]  = 16'h0035;  expected[7]  = 16'h0021;  expected[8]  = 16'h0040;
        expected[9]  = 16'h0091;  expected[10] = 16'h0051;  expected[11] = 16'h0000;
        expected[12] = 16'h8020;  expected[13] = 16'h0100;  expected[14] = 16'h2000;
        expected[15] = 16'h8000;
        group_ok = 1'b1;
        for (i = 0; i < 16; i = i + 1) begin
            reg_read(i[3:0], value);
            if (value !== expected[i]) begin
                group_ok = 1'b0;
                $display("register %0d reads %h after reset, expected %h", i, value, expected[i]);
            end
        end
        check(group_ok, "registers, every reset value");
        check(dco_en == 1'b0 && bias_en == 1'b0 && div_rst == 1'b1, "reset, idle with the divider held");
        check(lock == 1'b0 && cal_fail == 1'b0, "reset, lock and cal_fail low");
        check(coarse == 6'd32 && fine == 128, "reset, codes at mid-scale");
        check(amp == 6'd32 && !amp_en, "reset, tail DAC at its mid code and amp_det off");

        // Readback of every writable bit, and read-only status. An integral
        // gain's mantissa reads 1 whatever is written.
        group_ok = 1'b1;
        for (i = 1; i < 14; i = i + 1) begin
            reg_write(i[3:0], 16'hFFFF);
            reg_read(i[3:0], value);
            if (value !== (i == 1 ? 16'h7F3F : i == 3 ? 16'h0003 : i == 8 ? 16'h00FF : i == 13 ? 16'h03FF :
                           i == 5 || i == 7 || i == 10 ? 16'h00F1 : i == 4 || i == 6 || i == 9 ? 16'h00F7 : 16'hFFFF))
                group_ok = 1'b0;
            reg_write(i[3:0], 16'h0000);
            reg_read(i[3:0], value);
            if (value !== (i == 5 || i == 7 || i == 10 ? 16'h0001 : 16'h0000))
                group_ok = 1'b0;
        end
        reg_write(4'hE, 16'hFFFF);
        reg_read(4'hE, value);
        if (value !== 16'h2000)
            group_ok = 1'b0;
        check(group_ok, "registers, readback of every writable bit, status read only");
        check(coarse == 6'd32 && fine == 128 && !dco_en, "registers, writes leave the controller idle");

        // Gain codes, read on the low gear that idle selects. Only the codes
        // whose gain fits in 16 bits are meant for use. An integral gain
        // ignores the mantissa written.
        group_ok = 1'b1;
        for (code = 0; code < 128; code = code + 1) begin
            reg_write(4'h6, {8'd0, code[6:3], 1'b0, code[2:0]});
            reg_write(4'h7, {8'd0, ~code[6:3], 1'b0, ~code[2:0]});
            if ((code % 8) * (1 << (code / 8)) <= 65535 && dut.kp !== 16'((code % 8) * (1 << (code / 8))))
                group_ok = 1'b0;
            if (dut.ki !== 16'(1 << (15 - code / 8)))
                group_ok = 1'b0;
        end
        check(group_ok, "gains, every code of KP_LOW gives mantissa x 2^shift and of KI_LOW 2^shift, in 1/256 code");

        // The search's band step is stored whatever the port writes on that edge
        group_ok = 1'b1;
        for (i = 0; i < 2; i = i + 1) begin
            @(negedge clk);
            force dut.search_step_ready = 1'b1;
            force dut.search_step = 16'h1234 + i[15:0];
            cfg_sel   = 1'b1;
            cfg_write = 1'b1;
            cfg_addr  = (i == 0) ? 4'h8 : 4'hB;
            cfg_wdata = 16'h0040;
            @(posedge clk);
            #1;
            @(negedge clk);
            release dut.search_step_ready;
            release dut.search_step;
            cfg_sel   = 1'b0;
            cfg_write = 1'b0;
            reg_read(4'hB, value);
            check(value == 16'h1234 + i[15:0], (i == 0) ? "registers, band step stored with a WINDOW write on its edge"
                                                        : "registers, band step stored over a BAND_STEP write on its edge");
        end
        reg_write(4'hB, 16'h0000);

        // Manual overrides reach the lines
        reg_write(4'hC, {8'd77, 1'b1, 1'b1, 6'd9});
        repeat (2) @(negedge clk);
        check(coarse == 6'd9 && fine == 77, "manual, coarse and fine overrides drive the lines");
        reg_write(4'hC, 16'h8020);
        repeat (2) @(negedge clk);
        check(coarse == 6'd32 && fine == 128, "manual, override off returns the codes");

        // Warm start
        ctrl_reset();
        warm_start(6'd40, 16'h7A80, 2'd1, 8'd64);
        check(coarse == 6'd40 && fine == 122, "warm start, preset codes applied");
        check(dco_en && bias_en && !div_rst, "warm start, DCO enabled and divider released");
        check(amp == 6'd0 && amp_en, "warm start, the DAC keeps the code written to COARSE and amp_det is on");
        check(dut.integrator === 16'h7A80, "warm start, integrator loaded with the preset");
        early = 1'bx;
        @(posedge clk);
        #1;
        check(dut.integrator === 16'h7A80 && fine == 122, "warm start, the first decision is discarded");
        @(negedge clk);
        decide(1'b1);
        check(dut.integrator === 16'h7A80 && fine == 139,
              "warm start, the second decision kicks with the integrator held");
        reg_read(4'hE, value);
        check(value == {2'd0, 6'd40, 2'd1, 1'b0, 1'b0, 4'd5}, "warm start, status reads high gear");
        check(dut.kp == 16'h1000 && dut.ki == 16'h0100, "gains, high gear takes KP_HIGH and KI_HIGH");
        reg_read(4'hF, value);
        check(value == dut.integrator, "warm start, live integrator reads back");
        reg_write(4'h0, 16'h0000);
        check(!dco_en && !bias_en && div_rst, "stop, DCO disabled and divider reset");
        check(!amp_en && amp == 6'd0, "stop, amp_det off with the DAC code kept");

        // Restart from high gear runs the whole sequence
        ctrl_reset();
        warm_start(6'd40, 16'h7A80, 2'd1, 8'd64);
        repeat (4) decide(1'b1);
        reg_write(4'h0, 16'h0005);
        check(dut.state == 4'd1 && bias_en && !dco_en && div_rst && !lock,
              "restart, bias settle with the DCO off from high gear");
        reg_read(4'h0, value);
        check(value == 16'h0001, "restart, CTRL reads enable with the restart bit clear");
        repeat (64) @(negedge clk);
        check(dut.state == 4'd2 && dco_en, "restart, DCO settle after 64 cycles");
        reg_write(4'h0, 16'h0000);

        // Warm start without a band step runs the search
        ctrl_reset();
        reg_write(4'h1, 16'd40);
        reg_write(4'h0, 16'h0003);
        check(bias_en && !dco_en && div_rst && dut.state == 4'd1, "warm start, zero band step starts the bias settle");
        reg_write(4'h0, 16'h0000);

        // Gear shift on runs of 8, half a run after the first change of
        // decision that follows a passing window, to the limit-cycle centre
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 2'd1, 8'd64);
        decide(1'b0);
        repeat (16) decide(1'b0);
        check(dut.hold, "warm start, the integrator still held on the 17th decision without a turn");
        decide(1'b0);
        check(!dut.hold, "warm start, 16 decisions without a turn free the integrator one decision later");
        shift_cycle = -1;
        for (i = 0; i < 200 && shift_cycle < 0; i = i + 1) begin
            decide((i % 16) < 8);
            if (dut.gear != 2'd1)
                shift_cycle = i;
        end
        check(shift_cycle == 52, "gear shift, runs of 8 shift 4 decisions after the first change past decision 64");
        check(dut.gear == 2'd2, "gear shift, middle gear after high gear");
        check(dut.kp == 16'h0200 && dut.ki == 16'h0020, "gains, middle gear takes KP_MIDDLE and KI_MIDDLE");
        // The centre is registered in the cycle before the arming change, so
        // it pairs the integrator at the turn itself (8000, ki below the
        // stored trough) with the stored peak (8700). That is half of ki
        // below the mean of the stored turns (8400).
        check(dut.integrator == 16'h8380, "gear shift, integrator loaded with the centre at the turn, half of ki below the peak and trough mean");
        check(applied_code == 131.5, "gear shift, a change 4 decisions after its arming applies the loaded code with no kick");

        // No shift with a run of 9
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 2'd1, 8'd64);
        decide(1'b0);
        repeat (16) decide(1'b0);
        seen = 1'b0;
        for (i = 0; i < 400; i = i + 1) begin
            decide((i % 18) < 9);
            if (dut.gear != 2'd1)
                seen = 1'b1;
        end
        check(!seen, "gear shift, a run of 9 in every window holds high gear");

        // No shift while the integrator moves
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 2'd1, 8'd64);
        decide(1'b0);
        repeat (16) decide(1'b0);
        seen = 1'b0;
        for (i = 0; i < 200; i = i + 1) begin
            decide((i % 4) != 3);
            if (dut.gear != 2'd1)
                seen = 1'b1;
        end
        check(!seen, "gear shift, 75% early with a moving integrator holds high gear");

        // A window written below the count ends the window at once
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 2'd1, 8'd200);
        decide(1'b0);
        for (i = 0; i < 100; i = i + 1)
            decide(i % 2 == 0);
        @(negedge clk);
        cfg_sel   = 1'b1;
        cfg_write = 1'b1;
        cfg_addr  = 4'h8;
        cfg_wdata = 16'd32;
        early     = 1'b1;
        @(posedge clk);
        #1;
        @(negedge clk);
        cfg_sel   = 1'b0;
        cfg_write = 1'b0;
        shift_cycle = -1;
        for (i = 0; i < 300 && shift_cycle < 0; i = i + 1) begin
            decide(i % 2 == 1);
            if (dut.gear != 2'd1)
                shift_cycle = i;
        end
        check(shift_cycle >= 0 && shift_cycle <= 1, "gear shift, WINDOW written below the count shifts at once");

        // Middle gear ends after a span of two whole cycles of 8 decisions and
        // its division, loaded with its mean, which equal runs place at the
        // limit-cycle centre
        low_cycle = -1;
        for (i = 0; i < 80 && low_cycle < 0; i = i + 1) begin
            centre_code = ($itor(dut.sequencer.peak) + $itor(dut.sequencer.trough)) / 512.0;
            decision    = (i % 8) < 4;
            decide(decision);
            if (dut.gear == 2'd3)
                low_cycle = i;
        end
        check(low_cycle >= 21 && low_cycle <= 37, "middle gear, low gear after a 16-decision span and 5 cycles of division");
        check(applied_code == $itor(dut.integrator) / 256.0 + (decision ? 1.0 : -1.0),
              "kick, the change to low gear applies the loaded code plus or minus half of the middle kp");
        check(dut.kp == 16'h0028 && dut.ki == 16'h0004, "gains, low gear takes KP_LOW and KI_LOW");
        check($itor(dut.integrator) / 256.0 - centre_code <= 0.0625 && centre_code - $itor(dut.integrator) / 256.0 <= 0.0625,
              "middle gear, low gear loaded with the cycle mean");

        // Tap counter
        ctrl_reset();
        tap_run = 1'b1;
        repeat (8) @(posedge clk);
        edge_total = 0;
        for (i = 0; i < 64; i = i + 1) begin
            @(posedge clk);
            #1;
            edge_total = edge_total + dut.edges;
        end
        check(edge_total == 256, "tap counter, both edges of 250 MHz give 4 a cycle");
        tap_run = 1'b0;

        // Closed loop: pull-in from 50 ps, middle gear, low gear within 0.25
        // code. tap runs, because low gear ends at a slip.
        ctrl_reset();
        tap_run = 1'b1;
        warm_start(6'd32, 16'h8000, 2'd1, 8'd64);
        phase_ps    = 50.0;
        lock_code   = 126.3;
        shift_cycle = -1;
        low_cycle   = -1;
        low_start   = 0.0;
        worst_ps    = 0.0;
        group_ok    = 1'b1;
        seen        = 1'b0;
        for (i = 0; i < 600; i = i + 1) begin
            decision = phase_ps < 0.0;
            line_code = (dut.take || dut.load) ? ((early === 1'b1) ? dut.code_up : dut.code_down) : fine;
            @(posedge clk);
            #1;
            if (dut.gear == 2'd2 && shift_cycle < 0)
                shift_cycle = i;
            if (dut.gear == 2'd1 && shift_cycle >= 0 && low_cycle < 0)
                seen = 1'b1;
            if (dut.gear == 2'd3 && low_cycle < 0) begin
                low_cycle = i;
                low_start = $itor(dut.integrator) / 256.0;
            end
            if (fine != line_code)
                group_ok = 1'b0;
            early    = decision;
            phase_ps = phase_ps + 0.4 * ($itor(fine) - lock_code);
            if (i >= 568 && (phase_ps > worst_ps || -phase_ps > worst_ps))
                worst_ps = phase_ps > 0.0 ? phase_ps : -phase_ps;
            @(negedge clk);
        end
        check(group_ok, "closed loop, bank lines carry the filter's code for each decision on its own edge");
        $display("closed loop: middle gear at cycle %0d, low gear at %0d from %0.3f, worst error over last 32 cycles %0.2f ps",
                 shift_cycle, low_cycle, low_start, worst_ps);
        check(shift_cycle > 0 && shift_cycle < 200, "closed loop, shift to middle gear within 200 cycles");
        check(seen, "closed loop, a middle gear that does not turn with a preset 1.7 codes off hands back to high gear");
        check(low_cycle > 0 && low_cycle <= 600, "closed loop, low gear reached");
        check(low_start - lock_code <= 0.25 && lock_code - low_start <= 0.25, "closed loop, low gear starts within 0.25 code");
        check(worst_ps < 5.0, "closed loop, error within 5 ps over the last 32 cycles");

        // Closed loop from the loop bench's start: preset 0.3 code off, window
        // 16, 50 ps, integrator held through high gear
        ctrl_reset();
        warm_start(6'd32, 16'h7E00, 2'd1, 8'd16);
        phase_ps    = 50.0;
        lock_code   = 126.3;
        shift_cycle = -1;
        low_cycle   = -1;
        low_start   = 0.0;
        seen        = 1'b0;
        for (i = 0; i < 200; i = i + 1) begin
            decision = phase_ps < 0.0;
            @(posedge clk);
            #1;
            if (dut.gear == 2'd1 && dut.integrator != 16'h7E00)
                seen = 1'b1;
            if (dut.gear == 2'd2 && shift_cycle < 0)
                shift_cycle = i;
            if (dut.gear == 2'd3 && low_cycle < 0) begin
                low_cycle = i;
                low_start = $itor(dut.integrator) / 256.0;
            end
            early    = decision;
            phase_ps = phase_ps + 0.4 * ($itor(fine) - lock_code);
            @(negedge clk);
        end
        $display("warm start: middle gear at cycle %0d, low gear at %0d from %0.3f", shift_cycle, low_cycle, low_start);
        check(!seen && shift_cycle > 0, "warm start, integrator held at the preset through high gear");
        check(low_cycle > shift_cycle && low_cycle <= 53, "warm start, low gear by cycle 53");
        check(low_start - lock_code <= 0.25 && lock_code - low_start <= 0.25, "warm start, low gear starts within 0.25 code");
        tap_run = 1'b0;

        // Serial division of the middle-gear mean, over every estimate above
        $display("middle-gear estimates: %0d, worst %0.4f code from the mean applied code", estimates, estimate_worst);
        check(estimates >= 3 && estimates_off == 0, "middle gear, every estimate within 1/32 code of the mean applied code of its span");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
