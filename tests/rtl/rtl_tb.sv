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
    logic        loop_load = 1'b0;
    logic [15:0] loop_load_value = 16'h0000;
    logic [15:0] loop_integrator;
    logic [15:0] loop_applied;
    logic [1:0][17:0] loop_offset_when;
    logic        loop_hold = 1'b0;
    logic        loop_kick = 1'b0;
    logic [15:0] loop_kick_value = 16'h0000;
    logic [7:0]  loop_fine;
    logic [1:0][7:0] loop_fine_next_when;

    loop_filter filter (
        .clk        (clk),
        .rst_n      (loop_rst_n),
        .enable     (loop_enable),
        .early      (loop_early),
        .kp         ((loop_gear == 2'd1) ? loop_kp_high : (loop_gear == 2'd2) ? loop_kp_middle : loop_kp_low),
        .ki         ((loop_gear == 2'd1) ? loop_ki_high : (loop_gear == 2'd2) ? loop_ki_middle : loop_ki_low),
        .hold_when      ({2{loop_hold}}),
        .kick           (loop_kick),
        .kick_centre    (loop_kick_value),
        .kick_last      (loop_kick_value),
        .kick_before    (loop_kick_value),
        .load_when      ({2{loop_load}}),
        .load_value     (loop_load_value),
        .integrator     (loop_integrator),
        .applied        (loop_applied),
        .span_reference (16'h0000),
        .offset_when    (loop_offset_when),
        .fine           (loop_fine),
        .fine_next_when (loop_fine_next_when)
    );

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

    logic [7:0]  decoder_code = 8'd0;
    logic [3:0]  decoder_bin;
    logic [15:1] decoder_unary;

    fine_decoder decoder (
        .clk         (clk),
        .rst_n       (loop_rst_n),
        .code_when   ({decoder_code, decoder_code}),
        .early       (1'b0),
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
        .div_rst    (div_rst)
    );

    // Fine code from the bank lines
    function automatic integer code_of(input logic [3:0] bin, input logic [15:1] unary);
        integer total;
        total = bin;
        for (int line = 1; line <= 15; line++)
            total = total + (unary[line] ? 16 : 0);
        return total;
    endfunction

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
        filter_step(1'b1);
        check(loop_integrator == 16'h8000 && loop_fine == 8'd144 && loop_applied == 16'h9000,
              "hold, early kicks the code with the integrator held");
        filter_step(1'b0);
        check(loop_integrator == 16'h8000 && loop_fine == 8'd112, "hold, late kicks the code with the integrator held");
        loop_hold = 1'b0;

        // Gear-change load with half a kick around the landing code
        @(negedge clk);
        loop_enable     = 1'b1;
        loop_early      = 1'b0;
        loop_load       = 1'b1;
        loop_kick       = 1'b1;
        loop_load_value = 16'h7A00;
        loop_kick_value = 16'h7C00;
        @(posedge clk);
        #1;
        check(loop_integrator == 16'h7A00 && loop_fine == 8'd116,
              "kick, integrator loaded and the code of that cycle at the landing code less half of kp");
        loop_enable = 1'b0;
        loop_load   = 1'b0;
        loop_kick   = 1'b0;
        filter_step(1'b1);
        check(loop_integrator == 16'h7B00 && loop_fine == 8'd139, "kick, next decision acts from the loaded integrator");

        // Decoder lines for every code
        group_ok = 1'b1;
        for (code = 0; code < 256; code = code + 1) begin
            @(negedge clk);
            decoder_code = code[7:0];
            @(posedge clk);
            #1;
            if (code_of(decoder_bin, decoder_unary) != code)
                group_ok = 1'b0;
            for (int line = 1; line <= 15; line++)
                if (decoder_unary[line] != (code[7:4] >= line))
                    group_ok = 1'b0;
        end
        check(group_ok, "decoder, every code gives its binary and unary lines");

        // Register reset values
        ctrl_reset();
        expected[0]  = 16'h0000;  expected[1]  = 16'h0020;  expected[2]  = 16'h8000;
        expected[3]  = 16'h0001;  expected[4]  = 16'h1000;  expected[5]  = 16'h0100;
        expected[6]  = 16'h0028;  expected[7]  = 16'h0004;  expected[8]  = 16'h0040;
        expected[9]  = 16'h0200;  expected[10] = 16'h0020;  expected[11] = 16'h0000;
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

        // Readback of every writable bit, and read-only status
        group_ok = 1'b1;
        for (i = 1; i < 14; i = i + 1) begin
            reg_write(i[3:0], 16'hFFFF);
            reg_read(i[3:0], value);
            if (value !== (i == 1 ? 16'h003F : i == 3 ? 16'h0003 : i == 8 ? 16'h00FF :
                           i == 13 ? 16'h03FF : 16'hFFFF))
                group_ok = 1'b0;
            reg_write(i[3:0], 16'h0000);
            reg_read(i[3:0], value);
            if (value !== 16'h0000)
                group_ok = 1'b0;
        end
        reg_write(4'hE, 16'hFFFF);
        reg_read(4'hE, value);
        if (value !== 16'h2000)
            group_ok = 1'b0;
        check(group_ok, "registers, readback of every writable bit, status read only");
        check(coarse == 6'd32 && fine == 128 && !dco_en, "registers, writes leave the controller idle");

        // The search's band step is stored whatever the port writes on that edge
        group_ok = 1'b1;
        for (i = 0; i < 2; i = i + 1) begin
            @(negedge clk);
            force dut.search_done = 1'b1;
            force dut.search_step = 16'h1234 + i[15:0];
            cfg_sel   = 1'b1;
            cfg_write = 1'b1;
            cfg_addr  = (i == 0) ? 4'h8 : 4'hB;
            cfg_wdata = 16'h0040;
            @(posedge clk);
            #1;
            @(negedge clk);
            release dut.search_done;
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
        reg_read(4'hF, value);
        check(value == dut.integrator, "warm start, live integrator reads back");
        reg_write(4'h0, 16'h0000);
        check(!dco_en && !bias_en && div_rst, "stop, DCO disabled and divider reset");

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
        check(dut.hold_when == 2'b00, "warm start, 16 decisions without a turn free the integrator");
        shift_cycle = -1;
        for (i = 0; i < 200 && shift_cycle < 0; i = i + 1) begin
            decide((i % 16) < 8);
            if (dut.gear != 2'd1)
                shift_cycle = i;
        end
        check(shift_cycle == 52, "gear shift, runs of 8 shift 4 decisions after the first change past decision 64");
        check(dut.gear == 2'd2, "gear shift, middle gear after high gear");
        check(dut.integrator == 16'h8400, "gear shift, integrator loaded with the peak and trough mean");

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

        // Middle gear ends after one whole cycle of 8 decisions, loaded with
        // its mean, which equal runs place at the limit-cycle centre
        low_cycle = -1;
        for (i = 0; i < 80 && low_cycle < 0; i = i + 1) begin
            centre_code = ($itor(dut.sequencer.peak) + $itor(dut.sequencer.trough)) / 512.0;
            decide((i % 8) < 4);
            if (dut.gear == 2'd3)
                low_cycle = i;
        end
        check(low_cycle >= 8 && low_cycle <= 24, "middle gear, low gear after one whole 8-decision cycle");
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
            if (fine != dut.filter.fine)
                group_ok = 1'b0;
            early    = decision;
            phase_ps = phase_ps + 0.4 * ($itor(fine) - lock_code);
            if (i >= 568 && (phase_ps > worst_ps || -phase_ps > worst_ps))
                worst_ps = phase_ps > 0.0 ? phase_ps : -phase_ps;
            @(negedge clk);
        end
        check(group_ok, "closed loop, bank lines carry the filter's fine code in the same cycle");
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
        check(low_cycle > shift_cycle && low_cycle <= 40, "warm start, low gear by cycle 40");
        check(low_start - lock_code <= 0.25 && lock_code - low_start <= 0.25, "warm start, low gear starts within 0.25 code");
        tap_run = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
