// ==============================================================================
// rtl_tb.sv    Self-checking testbench for loop_filter and pll_ctrl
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
    logic        loop_gear = 1'b1;
    logic [15:0] loop_kp_high = 16'h1000;
    logic [15:0] loop_ki_high = 16'h0100;
    logic [15:0] loop_kp_low = 16'h0028;
    logic [15:0] loop_ki_low = 16'h0004;
    logic        loop_load = 1'b0;
    logic [15:0] loop_load_value = 16'h0000;
    logic [15:0] loop_integrator;
    logic [7:0]  loop_fine;

    loop_filter filter (
        .clk        (clk),
        .rst_n      (loop_rst_n),
        .enable     (loop_enable),
        .early      (loop_early),
        .gear       (loop_gear),
        .kp_high    (loop_kp_high),
        .ki_high    (loop_ki_high),
        .kp_low     (loop_kp_low),
        .ki_low     (loop_ki_low),
        .load       (loop_load),
        .load_value (loop_load_value),
        .integrator (loop_integrator),
        .fine       (loop_fine)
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
    logic [5:0]  coarse;
    logic [7:0]  fine;
    logic        dco_en;
    logic        bias_en;
    logic        div_rst;

    pll_ctrl dut (
        .ref_clk   (clk),
        .rst_n     (rst_n),
        .cfg_sel   (cfg_sel),
        .cfg_write (cfg_write),
        .cfg_addr  (cfg_addr),
        .cfg_wdata (cfg_wdata),
        .cfg_rdata (cfg_rdata),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .early     (early),
        .tap       (1'b0),
        .coarse    (coarse),
        .fine      (fine),
        .dco_en    (dco_en),
        .bias_en   (bias_en),
        .div_rst   (div_rst)
    );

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

    task automatic warm_start(input logic [5:0] coarse_code, input logic [15:0] integrator,
                              input logic gear, input logic [7:0] window);
        reg_write(4'h1, {10'd0, coarse_code});
        reg_write(4'h2, integrator);
        reg_write(4'h3, {15'd0, gear});
        reg_write(4'h8, {8'd0, window});
        reg_write(4'h0, 16'h0003);
    endtask

    // Independent model of the shift rule: runs, clean stretch and tail mean
    integer        model_run;
    integer        model_clean;
    logic          model_last;
    logic [15:0]   model_history [0:15];
    integer        model_fill;

    task automatic model_clear();
        model_run   = 0;
        model_clean = 0;
        model_fill  = 0;
    endtask

    // Returns 1 when this decision completes a clean window of the given length
    function automatic bit model_decide(input logic decision, input logic [15:0] integrator,
                                        input integer window);
        if (model_run != 0 && decision == model_last)
            model_run = model_run + 1;
        else
            model_run = 1;
        model_last = decision;

        if (model_run > 8)
            model_clean = 0;
        else
            model_clean = model_clean + 1;

        model_history[model_fill % 16] = integrator;
        model_fill = model_fill + 1;
        return model_clean == window;
    endfunction

    function automatic logic [15:0] model_mean();
        integer     i;
        logic [19:0] total;
        total = 20'd0;
        for (i = 0; i < 16; i = i + 1)
            total = total + {4'd0, model_history[i]};
        return total[19:4];
    endfunction

    // Open-loop decisions: blocks of equal decisions separated by 20 alternating ones
    function automatic logic pattern(input integer index, input integer block);
        integer period;
        integer position;
        integer half;
        period   = block + 20;
        position = index % period;
        half     = (index / period) % 2;
        if (position < block)
            return half == 0;
        else
            return ((position - block) % 2 == 0) ? (half != 0) : (half == 0);
    endfunction

    // ==========================================================================
    // Cases
    // ==========================================================================

    integer      i;
    integer      count_high;
    integer      count_low;
    integer      count_other;
    integer      shift_cycle;
    integer      expected_cycle;
    logic [15:0] expected_mean;
    logic [15:0] held;
    logic [15:0] value;
    logic        group_ok;
    logic        seen;
    real         phase_ps;
    real         lock_code;
    real         worst_ps;
    logic        decision;

    initial begin
        repeat (2) @(negedge clk);
        loop_rst_n = 1'b1;

        // Sign: early raises the code
        loop_gear = 1'b1;
        filter_load(16'h8000);
        filter_step(1'b1);
        check(loop_integrator == 16'h8100 && loop_fine == 8'd145, "sign, early raises integrator and fine");
        filter_step(1'b0);
        check(loop_integrator == 16'h8000 && loop_fine == 8'd112, "sign, late lowers integrator and fine");

        // Fractional ki of 1/64 with kp at 0
        loop_gear   = 1'b0;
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
        loop_gear = 1'b1;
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

        // Register defaults and warm start
        ctrl_reset();
        reg_read(4'h4, value);
        check(value == 16'h1000, "registers, kp high default 16");
        reg_read(4'h7, value);
        check(value == 16'h0004, "registers, ki low default 1/64");
        reg_read(4'h8, value);
        check(value == 16'h0040, "registers, window default 64");
        check(dco_en == 1'b0 && bias_en == 1'b0 && div_rst == 1'b1, "warm start, idle after reset");
        check(lock == 1'b0 && cal_fail == 1'b0, "status, lock and cal_fail low");

        warm_start(6'd40, 16'h7A80, 1'b1, 8'd64);
        check(coarse == 6'd40 && fine == 8'd122, "warm start, preset codes applied");
        check(dco_en && bias_en && !div_rst, "warm start, DCO enabled and divider released");
        reg_read(4'hA, value);
        check(value == 16'h0011, "warm start, state reads high gear");
        reg_read(4'h9, value);
        check(value == {fine, 2'd0, coarse}, "warm start, codes read back");
        reg_write(4'h0, 16'h0000);
        check(!dco_en && !bias_en && div_rst, "stop, DCO disabled and divider reset");

        // Gear shift on runs of 8, never longer
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 1'b1, 8'd64);
        model_clear();
        shift_cycle    = -1;
        expected_cycle = -1;
        for (i = 0; i < 200 && shift_cycle < 0; i = i + 1) begin
            early  = pattern(i, 8);
            held = dut.integrator;
            if (model_decide(early, held, 64) && expected_cycle < 0) begin
                expected_cycle = i;
                expected_mean  = model_mean();
            end
            @(posedge clk);
            #1;
            if (dut.state != dut.HIGH)
                shift_cycle = i;
            @(negedge clk);
        end
        check(shift_cycle == 63 && expected_cycle == 63, "gear shift, runs of 8 shift at decision 64");
        check(shift_cycle >= 0 && dut.integrator == expected_mean, "gear shift, integrator loaded with its last-16 mean");
        check(dut.state == dut.LOW, "gear shift, low gear after the shift");

        // No shift with a run of 9
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 1'b1, 8'd64);
        seen = 1'b0;
        for (i = 0; i < 400; i = i + 1) begin
            early = pattern(i, 9);
            @(posedge clk);
            #1;
            if (dut.state != dut.HIGH)
                seen = 1'b1;
            @(negedge clk);
        end
        check(!seen, "gear shift, a run of 9 in every window holds high gear");

        // Closed loop: pull-in from 50 ps, then shift and settle
        ctrl_reset();
        warm_start(6'd32, 16'h8000, 1'b1, 8'd64);
        model_clear();
        phase_ps       = 50.0;
        lock_code      = 126.3;
        early          = 1'b0;
        shift_cycle    = -1;
        expected_cycle = -1;
        worst_ps       = 0.0;
        for (i = 0; i < 600; i = i + 1) begin
            held = dut.integrator;
            if (dut.state == dut.HIGH && model_decide(early, held, 64) && expected_cycle < 0) begin
                expected_cycle = i;
                expected_mean  = model_mean();
            end
            decision = phase_ps < 0.0;
            @(posedge clk);
            #1;
            if (dut.state == dut.LOW && shift_cycle < 0) begin
                shift_cycle = i;
                check(dut.integrator == expected_mean, "closed loop, shift loads the last-16 mean");
            end
            early    = decision;
            phase_ps = phase_ps + 0.4 * ($itor(fine) - lock_code);
            if (i >= 568 && (phase_ps > worst_ps || -phase_ps > worst_ps))
                worst_ps = phase_ps > 0.0 ? phase_ps : -phase_ps;
            @(negedge clk);
        end
        $display("closed loop: shift at cycle %0d, integrator %0.3f, worst error over last 32 cycles %0.2f ps",
                 shift_cycle, $itor(dut.integrator) / 256.0, worst_ps);
        check(shift_cycle > 0 && shift_cycle == expected_cycle, "closed loop, shift at the cycle the rule predicts");
        check(shift_cycle > 0 && shift_cycle < 100, "closed loop, shift within 100 cycles");
        check(worst_ps < 5.0, "closed loop, error within 5 ps over the last 32 cycles");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
