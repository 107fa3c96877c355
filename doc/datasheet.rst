.. ==============================================================================
.. datasheet.rst    Datasheet of the 2 GHz core-clock PLL
.. ==============================================================================

==========================================
sirel-lock, 2 GHz Core-Clock PLL Datasheet
==========================================

1. Description
==============

sirel-lock is an integer-N bang-bang digital PLL in IHP SG13G2 that clocks the
cores of a many-core accelerator at 2 GHz. A 125 MHz reference is multiplied
by 32 to a 4.0 GHz digitally controlled LC oscillator (DCO). The DCO is a
cross-coupled npn13G2 pair whose bases are driven from the secondary of its
transformer (coupling 0.53) through an RC base network. A CML divide-by-2
gives the 2 GHz output at 50% duty, and a TSPC divide-by-16 returns 125 MHz to
a StrongARM bang-bang phase detector. Synthesisable logic on ref_clk searches
the coarse band from a cold start and closes the loop on the fine bank with a
proportional-integral filter in high, middle and low gears.

The blocks and the nets between them are shown below. Each analog block is a
hand-written SPICE subcircuit in ``analog/``, the coil is a pi model outside
every block, and the logic is in ``rtl/``.

::

                 +----------+  early   +----------------------+
  ref_clk ------>| bbpd     |--------->| pll_ctrl (logic)     |<--> cfg port, lock, cal_fail
             +-->|          |          | on ref_clk           |
             |   +----------+          +--+----------------^--+
             | fb, fbb       coarse, fine,|                | tap 250 MHz
             |               dco_en       v                |
             |                 +-----------------------+   |
             |                 | dco: core, coarse,    |   |
             |                 | fine, coil (4.0 GHz)  |   |
             |                 +-----------+-----------+   |
             |                             v               |
             |                   cml_div2 (2 GHz CML)      |
             |                             v               |
             |                   cml_to_cmos ---> clk_buffer ---> clk_out (2 GHz)
             |                             v               |
             +--------------------- tspc_div16 ------------+
                                  (reset div_rst from pll_ctrl)

2. Ports
========

The ports of the IP are listed in the table below. Both supplies are
specified within 5% over -40 to 125 C. The logic ports are those of
``rtl/pll_ctrl.sv``, and clk_out is the output of ``analog/pll_analog.spice``.

================  ======  =====  ===============================================
port              dir     width  function
================  ======  =====  ===============================================
vdda              supply  1      1.8 V, DCO core, coil centre taps and bias_gen
vdd               supply  1      1.2 V, every other block and the logic
vss               supply  1      ground
ref_clk           in      1      125 MHz CMOS reference, to bbpd and the logic
rst_n             in      1      asynchronous reset, active low
cfg_sel           in      1      register port select
cfg_write         in      1      write strobe, sampled on the rising ref_clk edge
cfg_addr          in      4      register address
cfg_wdata         in      16     write data
cfg_rdata         out     16     read data, 0 while cfg_sel is low
clk_out           out     1      2 GHz core clock, specified into 200 fF
lock              out     1      loop locked, synchronous to ref_clk
cal_fail          out     1      calibration failed, synchronous to ref_clk
================  ======  =====  ===============================================

The logic and the analog half are joined by the nets in the table below. The
loop bench drives the bank and control nets from the logic's pins through
the kit buffer's drive resistance, loads early with a kit flop and tap with
the counter's pin capacitance, as the synthesised logic will.

==================  ==================  =====  ======================================
pll_ctrl            pll_analog          width  function
==================  ==================  =====  ======================================
early               early               1      detector decision, retimed on ref fall
tap                 tap                 1      250 MHz stage of tspc_div16
coarse[5:0]         c0 to c5            6      coarse bank, binary
fine_bin[3:0]       fl0 to fl3          4      fine bank, binary LSBs
fine_unary[15:1]    fu1 to fu15         15     fine bank, unary units of 16 LSB
dco_en              dco_en              1      DCO core enable
bias_en             bias_en             1      bias_gen enable
div_rst             div_rst             1      tspc_div16 reset, released on ref_clk
amp_hi, amp_lo      amp_hi, amp_lo      2      amp_det levels, valid at the next ref edge
amp[5:0]            amp0 to amp5        6      tail DAC code, binary
amp_en              en                  1      tail_dac and amp_det enable, as dco_en
==================  ==================  =====  ======================================

The last three rows are the logic's side of tail_dac and amp_det, which are not
yet in pll_analog. The loop deck ties amp_hi low and amp_lo high and leaves
amp[5:0] and amp_en inside its cosimulation wrapper.

3. Registers
============

The register port holds sixteen 16-bit registers and is synchronous to
ref_clk. A register is written on the rising edge while cfg_sel and cfg_write
are high. Gains, the integrator and the band step are fine codes with 8
fractional bits (8.8), so 0x0100 is one fine code. The map below was checked
field by field against ``rtl/pll_regs.sv``, and ``doc/registers.rst``
describes the commands, states and gear changes in full.

====  ===========  =====================================================  ======  ======
addr  name         fields                                                 access  reset
====  ===========  =====================================================  ======  ======
0x0   CTRL         [0] enable, [1] warm start, [2] restart (reads 0)      rw      0x0000
0x1   COARSE       [5:0] warm-start coarse, [13:8] DAC code, [14] hold    rw      0x2020
0x2   INTEGRATOR   [15:0] integrator of a warm start, 8.8                 rw      0x8000
0x3   GEAR         [1:0] gear of a warm start, 1 high, 2 middle, 3 low    rw      0x0001
0x4   KP_HIGH      [15:0] high-gear proportional gain, 8.8 (16)           rw      0x1000
0x5   KI_HIGH      [15:0] high-gear integral gain, 8.8 (1)                rw      0x0100
0x6   KP_LOW       [15:0] low-gear proportional gain, 8.8 (5/32)          rw      0x0028
0x7   KI_LOW       [15:0] low-gear integral gain, 8.8 (1/64)              rw      0x0004
0x8   WINDOW       [7:0] high-gear shift window in decisions (min 16)     rw      0x0040
0x9   KP_MIDDLE    [15:0] middle-gear proportional gain, 8.8 (2)          rw      0x0200
0xA   KI_MIDDLE    [15:0] middle-gear integral gain, 8.8 (1/8)            rw      0x0020
0xB   BAND_STEP    [15:0] fine codes per coarse code, 8.8, set by search  rw      0x0000
0xC   MANUAL       [5:0] coarse, [6] coarse on, [7] fine on, [15:8] fine  rw      0x8020
0xD   LOCK_WINDOW  [9:0] lock test window in decisions (min 16)           rw      0x0100
0xE   STATUS       [3:0] state, [4] lock, [5] cal_fail, [7:6] gear,       r       0x2000
                   [13:8] coarse code on the bank
0xF   LIVE         [15:0] integrator, 8.8                                 r       0x8000
====  ===========  =====================================================  ======  ======

4. Operation
============

4.1 Start-up and Band Search
----------------------------

After rst_n the DCO and bias_gen are off, the divider is held in reset and the
coarse code is 32. A write of CTRL with enable set and warm start clear starts
the sequence of ``rtl/pll_sequencer.sv``. bias_en rises for 64 reference
cycles and dco_en for 32 more, with the fine code at 128. The divider is then
released and ``rtl/band_search.sv`` searches the coarse code from 32. Its
counter takes both edges of the 250 MHz tap, four counts a reference cycle at
4.0 GHz. Bits 5 to 2 are decided over 64-cycle windows (15.6 MHz a count) and
bits 1 and 0 over 256-cycle windows (3.9 MHz a count), each after 8 cycles of
settling. A count above the target keeps the bit set, because a higher coarse
code is a lower frequency. The counts of the two 256-cycle windows, whose
trial codes differ by one, give the band step, which is written to BAND_STEP
at 19.5 fine codes a count.

Up to three 256-cycle corrections then step the coarse code by one while the
count misses the target by more than one band. The fine code is set once from
the signed count error. cal_fail is asserted, and the sequencer stops in state
9, when a window sees no tap edge, when a correction would pass code 0 or 63,
or when the fine set falls outside 0 to 255.

4.2 Gears and Lock
------------------

The divider is held in reset for two cycles and released on a ref_clk edge, so
fb restarts in phase with the reference. The first decision after any enable
is discarded. The gears are listed in the table
below with their reset gains. The integrator carries 8 fractional bits, and a
first-order sigma-delta turns the top 5 of them into the fine LSB.

=======  ======  ======  ===========================================================
gear     kp      ki      leaves when
=======  ======  ======  ===========================================================
high     16      1       a WINDOW of 25% to 75% early, no run over 8 and an
                         integrator centre moved under 2 codes
middle   2       1/8     the mean applied code over whole limit cycles is known
                         (8 to 64 decisions), or back to high after 16 without a turn
low      5/32    1/64    loss of lock returns to high gear
=======  ======  ======  ===========================================================

The shifts to middle and to low gear load the integrator with an estimate of
the static code, except a middle gear that reaches 64 decisions without one,
which hands its integrator over as it stands. In low gear lock is asserted at the end of a LOCK_WINDOW of decisions that are
25% to 75% early, with the integrator moved under 2 codes and no cycle slip. A
slip is a change of two or more counts in the running difference between the
tap count and four times the reference count. Lock is lost on a slip or on
1024 decisions of one sign, and the loop returns to high gear.

4.3 Band Hop, Stop and Restart
------------------------------

In lock, a fine code below 8 lowers the coarse code by one and one of 248 or
more raises it, and the integrator is offset by BAND_STEP the other way. The
loop then runs 64 cycles in high gear with loss of lock masked, and goes
through middle gear back to low gear. A write of CTRL with enable clear stops
the loop at once, and a write with enable and restart set runs the whole
sequence again from the bias settle. Outside lock the logic neither hops nor
restarts the search when the fine code sits at an end of its range.

4.4 Warm Start
--------------

A write of CTRL with enable and warm start set loads COARSE, INTEGRATOR and
GEAR, enables the DCO and bias_gen, releases the divider and enters the preset
gear on the same edge. In high or middle gear the integrator is held at the
preset while the proportional path pulls the phase in. A warm start with
BAND_STEP at 0 runs the whole sequence instead. The loop bench starts every
transistor run in this way.

The logic calibrates the tank amplitude after the DCO settle, walking its
6-bit tail DAC code to the middle of amp_det's window, and reads amp_det at
the end of every count of the search and once a lock window in lock (register
map, section 7). tail_dac sets dco_core's mirror reference at ibias_in x
0.016 x (21 + code), 0.34 to 1.34 times bias_gen's flat current, and amp_det
compares the tank's peak with two thresholds near 0.25 and 0.30 V on every
ref edge. The dco bench runs the same calibration with both cells on
transistors, and the model and loop benches set the code where the tank sits
in the middle of amp_det's window, the loop deck holding it as the warm start
stores it.

5. Results
==========

5.1 Runs and Sources
--------------------

Every figure names the run that made it and its source. The runs are listed
in the table below. The corners are tt (1.20/1.80 V, 27 C), slow (ss,
1.14/1.71 V, 125 C, wcs passives and HBT) and fast (ff, 1.26/1.89 V, -40 C,
bcs passives and HBT), with coil_q 11, 10 and 12.

================  ==================================================================
run               what was run
================  ==================================================================
CI a227d05        ``signoff run`` on every configuration in CI, clean clone of
                  commit a227d05 with an empty HOME, 25 mismatch samples at tt
                  where a row draws them
CI ad11942        the same on commit ad11942, before the amplitude calibration
CI 8170873        the same on commit 8170873
CI e511f09        the same on a commit whose executed files are those of
                  05d940e (it did not land), for the lean logic's first figures
CI 3fea5f2        the same on commit 3fea5f2, for the first logic's figures
                  only
CI dfd0c56        the same on commit dfd0c56, for the first logic's slack only
spectrum d1c2826  ``make spectrum`` (``signoff sim benches/tank_spectrum.toml``) at
                  tt on commit d1c2826, outside CI
power a34e2a4     ``make power`` (``signoff sim benches/power.toml power``) at tt
                  on commit a34e2a4, outside CI
================  ==================================================================

The sources are model (the edge-by-edge model with its parameters from block
runs at the same corner), schematic (the schematic netlists with estimated
wire loads), mixed (schematic netlists, with cml_div2 and cml_to_cmos taken
from their extracted layout wherever the bench holds them), extracted (one
drawn block alone, from its extracted layout), RTL and flow (the logic routed
by the kit's stock OpenROAD flow).

5.2 Specification Rows
----------------------

Every row of ``signoff/pll.toml`` and of the specification's limits that it
includes is listed in the table below, from run CI a227d05. A row that
``signoff/pending`` lists as failing is written as failing. Stretch rows gate
nothing. A mismatch row gives the mean plus and minus 3 sigma of 25 samples,
which are drawn at tt only. The logic, reset and flow rows have no process
corner, and the flow times the kit's own slow and fast Liberty corners within
its run. The table was generated by ``doc/results.py`` from the run's
``spec/values.csv``. The loop bench stopped at fast, so signoff left
lock_on_transistors and model_agreement out of that file, and those two rows
were entered by hand from the bench's log at tt and slow.

.. generated by doc/results.py from build/signoff/pll/spec/values.csv of run CI a227d05, with the rows lock_on_transistors and model_agreement entered by hand from the loop bench's log
===========================  ===================  =================  ==========================  ==========================  =========  ==========
row                          limit                tt                 slow                        fast                        source     run
===========================  ===================  =================  ==========================  ==========================  =========  ==========
dco_low_end                  at most 3.9 GHz      3.5389             3.3824                      3.7141                      mixed      CI a227d05
dco_high_end                 at least 4.1 GHz     4.3625             4.18                        4.5624                      mixed      CI a227d05
band_overlap                 at least 30 %        67.848             59.871                      73.986                      mixed      CI a227d05
fine_step, stretch           stated, kHz          224.5              196.97                      247.56                      mixed      CI a227d05
tank_thd, stretch            at most 2 %          0.84686            0.62287                     0.94924                     mixed      CI a227d05
static_phase_error           -20 to 20 ps         -2.9265            0.956                       -2.15                       schematic  CI a227d05
static_phase_error_mismatch  -20 to 20 ps         -8.1616 to 1.8347  tt only                     tt only                     schematic  CI a227d05
output_duty                  47 to 53 %           49.661             50.368                      50.051                      mixed      CI a227d05
output_duty_mismatch         47 to 53 %           48.296 to 50.968   tt only                     tt only                     mixed      CI a227d05
lock_time                    at most 30 us        23.81              25.33                       21.01                       model      CI a227d05
random_jitter                at most 1.5 ps       0.2977             0.3872                      0.2763                      model      CI a227d05
limit_cycle_jitter           at most 4 ps         0.6835             0.6813                      0.5823                      model      CI a227d05
low_gear_bandwidth           at most 12.5 MHz     4.171              3.584                       4.626                       model      CI a227d05
dco_phase_noise, stretch     at most -110 dBc/Hz  -107.2 missed      -105.1 missed               -107.8 missed               model      CI a227d05
lock_on_transistors_typical  at least 1           1                  tt only                     tt only                     mixed      CI a227d05
lock_on_transistors          at least 1           1                  fails, see signoff/pending  fails, see signoff/pending  mixed      CI a227d05
model_agreement              at most 20 %         25.57 missed       4.51                        fails, see signoff/pending  mixed      CI a227d05
total_power                  at most 40 mW        20.735             tt only                     tt only                     mixed      CI a227d05
logic_bench                  at most 0            0                  none                        none                        RTL        CI a227d05
logic_bench_cases            at least 5           35                 none                        none                        RTL        CI a227d05
reset_unknown_outputs        at most 0            0                  none                        none                        RTL        CI a227d05
reset_checked_outputs        at least 1           53                 none                        none                        RTL        CI a227d05
route_violations             at most 0            0                  none                        none                        flow       CI a227d05
setup_slack_slow             at least 0 ns        0.2514             none                        none                        flow       CI a227d05
hold_slack_slow              at least 0 ns        0.2131             none                        none                        flow       CI a227d05
setup_slack_fast             at least 0 ns        1.1468             none                        none                        flow       CI a227d05
hold_slack_fast              at least 0 ns        0.0588             none                        none                        flow       CI a227d05
timing_derate                at least 5 %         5                  none                        none                        flow       CI a227d05
detector_hysteresis          -0.5 to 0.5 ps       0.000205           0.0014644                   0.000656                    schematic  CI a227d05
bias_start                   at most 250 ns       109.29             141.64                      79.619                      schematic  CI a227d05
bias_ramp_start              at most 1200 ns      817.68             857.3                       755.96                      schematic  CI a227d05
bias_order_start             at most 1200 ns      814.31             850.97                      754.51                      schematic  CI a227d05
bias_dco_current             172 to 231 uA        203.96             182.42                      231.09 missed               schematic  CI a227d05
bias_cml_current             80 to 120 uA         101.47             89.936                      117.71                      schematic  CI a227d05
bias_conv_current            80 to 120 uA         101.47             89.936                      117.71                      schematic  CI a227d05
bias_overshoot               at most 15 %         6.9024             5.7279                      7.5564                      schematic  CI a227d05
bias_ripple                  at most 1 uA         1.4702e-10         1.2029e-10                  2.4393e-09                  schematic  CI a227d05
bias_off_current             at most 1 uA         0.021332           0.034928                    0.02077                     schematic  CI a227d05
bias_power, stretch          at most 1 mW         0.80762            0.69197                     0.96179                     schematic  CI a227d05
divider_range                1.998 to 2.002       2                  2                           2                           mixed      CI a227d05
dco_vce_peak                 at most 1.6 V        1.4167             1.5367                      1.4073                      mixed      CI a227d05
dco_vbc_peak                 at most 0.3 V        0.24087            0.25716                     0.24305                     mixed      CI a227d05
dco_lv_stress                at most 1.32 V       1.2294             1.1687                      1.2891                      mixed      CI a227d05
dco_fine_settle              at most 20 ns        14.593             15.345                      12.094                      mixed      CI a227d05
dco_dead_codes               at most 0            0                  0                           0                           mixed      CI a227d05
dco_dac_margin               at least 3           18                 30                          9                           mixed      CI a227d05
dco_amplitude, stretch       stated, V            0.2779             0.27725                     0.26906                     mixed      CI a227d05
dco_amplitude_min, stretch   stated, V            0.23981            0.22674                     0.23985                     mixed      CI a227d05
cold_start_failures          at most 0            0                  0                           0                           model      CI a227d05
amp_det_low_threshold        0.235 to 0.265 V     0.25531            0.25731                     0.24718                     schematic  CI a227d05
amp_det_high_threshold       0.285 to 0.315 V     0.30212            0.30209                     0.29123                     schematic  CI a227d05
amp_det_decision             at most 6.5 ns       3.4138             5.393                       2.2803                      schematic  CI a227d05
amp_det_load_p               at most 10 fF        4.7706             5.4478                      4.1489                      schematic  CI a227d05
amp_det_load_n               at most 10 fF        4.7703             5.4474                      4.1486                      schematic  CI a227d05
amp_det_power                at most 0.1 mW       0.069145           0.051577                    0.09347                     schematic  CI a227d05
amp_det_off_outputs          at most 0.05 V       2.3907e-06         4.8559e-06                  1.6336e-06                  schematic  CI a227d05
amp_det_off_current          at most 1 uA         0.22172            0.38284                     0.11991                     schematic  CI a227d05
amp_det_lv_stress            at most 1.32 V       1.2314             1.1681                      1.2939                      schematic  CI a227d05
tail_dac_low_end             at most 0.372        0.33479            0.3339                      0.33546                     schematic  CI a227d05
tail_dac_high_end            at least 1.238       1.3233             1.3092                      1.3284                      schematic  CI a227d05
tail_dac_monotonic           at least 0.5 %       1.1991             1.16                        1.2005                      schematic  CI a227d05
tail_dac_resolution          at most 5 %          4.7587             4.6493                      4.7907                      schematic  CI a227d05
tail_dac_off                 at most 10 nA        0.0020337          0.56751                     0.035034                    schematic  CI a227d05
tail_dac_off_leakage         at most 100 nA       5.3321             5.9861                      5.8338                      schematic  CI a227d05
tail_dac_power               at most 0.4 mW       0.38518            tt only                     tt only                     schematic  CI a227d05
tail_dac_lv_stress           at most 1.32 V       1.2219             1.1649                      1.2789                      schematic  CI a227d05
logic_flops                  at most 350          485 missed         none                        none                        flow       CI a227d05
logic_area                   at most 40000 um2    1.0803e+05 missed  none                        none                        flow       CI a227d05
logic_power_tt               at most 2 mW         7.865 missed       none                        none                        flow       CI a227d05
setup_margin_slow            at least 0.5 ns      0.2514 missed      none                        none                        flow       CI a227d05
flow_bench_cpu               at most 10 min       8.12               none                        none                        flow       CI a227d05
bank_arrival_slow            at most 2 ns         1.5486             none                        none                        flow       CI a227d05
bank_arrival_fast            at most 1.2 ns       0.6532             none                        none                        flow       CI a227d05
detector_offset_in_loop      -0.5 to 0.5 ps       0.91 missed        tt only                     tt only                     mixed      CI a227d05
===========================  ===================  =================  ==========================  ==========================  =========  ==========

The rows of the two drawn blocks' own configurations, from the same run, are
listed in the tables below. output_swing is taken at 4.6 GHz with 0.239 V of
tank, and converter_duty behind the schematic divider.

.. generated by doc/results.py from the cml_div2 and cml_to_cmos runs of CI a227d05

============  ===============  ======  ======  ======  =========  ==========
row           limit            tt      slow    fast    source     run
============  ===============  ======  ======  ======  =========  ==========
output_swing  at least 500 mV  816.25  654.35  923.94  extracted  CI a227d05
============  ===============  ======  ======  ======  =========  ==========

==============  ==============  ======  ======  ======  ======  ==========
row             limit           tt      slow    fast    source  run
==============  ==============  ======  ======  ======  ======  ==========
converter_duty  48.5 to 51.5 %  49.549  50.224  49.946  mixed   CI a227d05
==============  ==============  ======  ======  ======  ======  ==========

The misses are lock_on_transistors at slow and fast, model_agreement at tt
and fast, the project's rows detector_offset_in_loop and bias_dco_current at
fast, the logic's own budgets for flops, area, power and setup margin, and
the stretch row dco_phase_noise. Each stands in ``signoff/pending`` with its
best figure and its attempts. The specification's timing rows of the routed
logic are met. The bank lines come from the logic's pins at the SDC's budget
(1.6 ns at tt, 2.0 ns at slow, 1.2 ns at fast). The tt whole
transistor deck reaches low gear at cycle 53 and passes the lock test at
cycle 84, but its locked mean lies 0.91 ps from the detector offset that the
hysteresis deck measures on the same edges. At slow the two-run form's
settling run locks at cycle 80, and the ten transistor cycles from that lock
all decide early, so the first decision does not oppose the step. At fast
the loop bench stops at the operating point of a characterisation run
(``doc/notes/short-run-from-lock.rst``). The model follows the transistors'
phase-step response within 4.51% of the step at slow, misses by 25.57% at
tt and gives no figure at fast (``doc/notes/model-agreement.rst``).

With the calibrated tail the largest forward V_BC over the band is 0.241,
0.257 and 0.243 V at tt, slow and fast, and the smallest tank amplitude over
the band is 0.240, 0.227 and 0.240 V. The crossings of the
specification's ranges are reported in ``doc/crossings.rst``. There the
flat-current DCO, before the calibration, misses V_BC at five of six
crossings, and the detector's hysteresis is missed or not measured at three.

5.3 Noise Estimate
------------------

Random jitter is taken at the 2 GHz output over 10 kHz to 62.5 MHz, and phase
noise at 1 MHz from 4.0 GHz with the loop open. Both are estimates from the
impulse sensitivity function (20 charge kicks) and device noise (.noise at 32
bias points of the cycle), because ngspice has no periodic noise analysis and
its devices are silent in a transient. The method and its limits are in
``doc/notes/noise-estimate.rst``. The detector's jitter comes from .noise of
bbpd frozen at the bias points of its decision, and the clock path's from
.noise at its edges over the slew there (``doc/notes/noise-sources.rst``).
The loop's transfer is taken at the estimate's own decision jitter. The model
bench's further figures of run CI 8170873 are listed in the table below.

==============================  =======  ======  ======  ======
figure                          unit     tt      slow    fast
==============================  =======  ======  ======  ======
Gamma rms                                0.714   0.717   0.712
q_max                           fC       607     398     734
decision jitter                 ps rms   0.556   0.788   0.516
random jitter from the DCO      ps rms   0.312   0.623   0.244
from the reference floor        ps rms   0.154   0.136   0.162
from the detector               ps rms   0.016   0.024   0.011
from cml_div2                   ps rms   0.015   0.030   0.011
from cml_to_cmos                ps rms   0.012   0.021   0.007
from clk_buffer                 ps rms   0.004   0.008   0.002
from tspc_div16                 ps rms   0.026   0.040   0.016
==============================  =======  ======  ======  ======

The random jitter is met with margin at every corner. The stretch row for
phase noise is missed at every corner, by 4.5 dB at tt. The contributions at
1 MHz by source, from the same run, are listed in the table below, in dBc/Hz.
The base network is the largest at every corner. Its two 250 ohm base stoppers
alone give -111.6 dBc/Hz at tt, because the pair switches at the tank's zero
crossings, where the impulse sensitivity peaks, so their thermal noise acts
through the pair's full gain. Three changes of the core (smaller stoppers, a
larger damping resistor, a larger pair) gained at most 2.8 dB at a corner
and each broke another limit (``doc/notes/dco-phase-noise.rst``).

=======  ======  ======  =============  ===========  ===================
corner   pair    tail    base network   tank losses  banks and divider
=======  ======  ======  =============  ===========  ===================
tt       -112.6  -111.3  -108.6         -119.7       -127.5
slow     -106.5  -111.9  -103.9         -114.7       -122.5
fast     -115.9  -111.1  -110.7         -122.4       -130.0
=======  ======  ======  =============  ===========  ===================

5.4 Logic Implementation
------------------------

The stock OpenROAD flow of the kit times its own slow and fast corners, with
a 5% on-chip variation derate (early 0.95, late 1.05) in its SDC. The SDC
states when the bank code lines are due after the ref edge at the pin: 2.0 ns
at slow and 1.2 ns at fast, with 1.6 ns stated for tt between them. That
budget is the logic delay that the loop deck and the model take at each
corner.

In run CI a227d05 the logic routed with no violation in 108,035 um2, with
485 flops. It met setup at slow (+0.251 ns) and fast (+1.147 ns) and hold at
both (+0.213 and +0.059 ns), and its latest bank line arrived 1.549 ns
(slow) and 0.653 ns (fast) after the ref edge. The worst
path at slow is a bank output, whose clock tree takes about 0.9 ns of the
2.0 ns budget. Only the decision path closes in one cycle: early, which the
detector retimes on the falling ref edge, selects among fine-code candidates
formed from registers, and every other test reads it from a flop a cycle
later. The middle gear's mean is divided serially, gains are a mantissa and a
shift, and one decision window serves the shift and lock tests
(``doc/notes/lean-middle-gear.rst``, ``doc/notes/lean-logic-flow.rst``).

The first logic missed setup at slow by 0.986 ns in 163,047 um2 with 722
flops (run CI 3fea5f2), and by 13.87 ns when it divided within one cycle (CI
run on dfd0c56; ``doc/notes/logic-setup-slack.rst``). The project's own
budgets for the logic, at most 350 flops, 40,000 um2, 2.0 mW at tt, +0.5 ns
of setup slack at slow, are missed (485 flops, 108,035 um2, 7.865 mW and
+0.251 ns in run CI a227d05) and stand in ``signoff/pending`` with their
attempts. The flow's 10 CPU-minutes are met (8.12 CPU-minutes in that run),
with one pin access point per cell pin (``doc/notes/flow-cpu.rst``).

6. Power
========

The supply power of each block at tt is listed in the table below, from run
power 61f0a34, with cml_div2 and cml_to_cmos extracted and every other block
from its schematic. The deck holds the blocks and routes of
``pll_analog.spice`` on supplies of their own, with kit buffers as bank
drivers and the logic's input cells, at static codes (coarse 23, fine 106,
tail_dac 18, the model bench's codes for 4.0 GHz at tt). The tank starts from
a 40 fC kick, and the power is the mean over three reference periods from
33 ns, when the DCO runs at 3.998 GHz with a tank amplitude of 0.280 V that
moves less than 0.003% over the window. bias_gen's figure includes the
reference currents that it sends to tail_dac, the divider and the converter.
tail_dac and amp_det sit inside the DCO parent, on its vdda and vdd.

================================  ======  ============  ==========
block                             supply  current (mA)  power (mW)
================================  ======  ============  ==========
dco_core, coil, tail_dac, amp_det vdda    2.882         5.188
bias_gen                          vdda    0.291         0.524
bias_gen                          vdd     0.235         0.282
banks, tail_dac and amp_det       vdd     0.472         0.566
cml_div2                          vdd     3.009         3.610
cml_to_cmos                       vdd     0.892         1.070
clk_buffer into 200 fF            vdd     1.211         1.453
tspc_div16                        vdd     0.089         0.107
bbpd                              vdd     0.012         0.015
bank drivers and logic inputs     vdd     0.054         0.065
analog half                                             12.880
logic at 125 MHz, flow at tt                             7.730
================================  ======  ============  ==========

The loop bench measured 20.735 mW in all at tt in run CI a227d05, locked and
with the detector toggling, the logic's 7.730 mW included, against the 40 mW
limit.

The logic's power comes from the flow bench, 7.865 mW at tt in run CI
a227d05. The loop bench's LOGIC_POWER still takes the 7.730 mW of run CI
ad11942, from which the rest of this paragraph comes. The routed netlist, with its extracted wiring, is simulated with the kit's
cell models through lock under the logic bench's loop, every port is checked
against the RTL at every ref edge, and the switching of 2,048 locked
reference cycles is given to OpenSTA. 461 of the 465 flops (99.1%) are
matched to their register by name and toggle as often as it, and none
differs. It reports 6.24 mW at slow (1.08 V, 125 C), 9.53 mW at fast
(1.32 V, -40 C) and 7.73 mW at tt (1.20 V, 25 C). Nine tenths of it is in
the flops' clock pins and the clock tree. The simulation has no delays, so
glitch power is not counted. The project's budget of 2.0 mW is missed
(``signoff/pending``, logic_power_tt).

7. Area
=======

The area of each block is listed in the table below. cml_div2 and cml_to_cmos
are signoff's area of the extracted layout. Every other block is an estimate.
The footprint is the sum of the bounding boxes of its devices as the kit's
PCells draw them, from the W, L, fingers, Nx and m of the schematic, and of
the kit cells' LEF sizes. The estimate multiplies the footprint by 3.07, the
mean of the two drawn blocks' ratio of layout area to footprint (2.63 for
cml_div2, 3.52 for cml_to_cmos). The table was generated by ``doc/area.py``.

.. generated by doc/area.py, layout factor cml_div2 2.63, cml_to_cmos 3.52, mean 3.07

===========  =======  =========  =========  ================================
block        devices  footprint  area       source
                      (um2)      (um2)
===========  =======  =========  =========  ================================
dco_core          21       4698      14433  estimate, footprint x 3.07
dco_coarse        46       3077       9454  estimate, footprint x 3.07
dco_fine         540       3757      11541  estimate, footprint x 3.07
bias_gen         116       2470       7586  estimate, footprint x 3.07
cml_div2          23        793       2081  extracted layout, CI run 8170873
cml_to_cmos       29        283      994.5  extracted layout, CI run 8170873
clk_buffer        12        106        327  estimate, footprint x 3.07
tspc_div16        83        125        385  estimate, footprint x 3.07
bbpd              30        128        395  estimate, footprint x 3.07
total                                47195  44119 estimated, 3076 drawn
===========  =======  =========  =========  ================================

The factor comes from two small blocks of transistors, and it likely
overstates the DCO blocks, whose footprint is mostly MIM capacitor that packs
more densely. The footprint column is a lower bound. The logic has an area of
102,659 um2 of cells (465 of them flip-flops) after placement, routing and
repair, from run CI 8170873, more than all the analog blocks
together (163,047 um2 for the first logic, run CI 3fea5f2).
The transformer is a pi model outside the blocks, and its area is not
included, because no drawn coil or source for its footprint exists here. For
scale only, the original design's transformer, with 2 nH a side where this
one has 0.8 nH, measures 300 um across (Table 13 of the thesis of section 8).

8. Changes from the Original Design
===================================

The DCO follows the transformer-feedback oscillator with an RC base network of
the thesis "Low Noise CMOS Voltage-Control Oscillator Design Methodology with
Emphasis on Non-linear Effect Contributions" (Chapter 3.5 and Chapter 4),
designed there at 2.44 GHz in 130 nm CMOS. The changes are listed in the table
below, with the original's figures from Chapter 4.2, Chapter 4.4 and
Tables 15 and 16.

=================  ===============================  ===============================
item               original                         this design
=================  ===============================  ===============================
frequency          2.44 GHz, 10% tuning             4.0 GHz DCO, 3.536 to 4.352 GHz
                                                    at tt, 2 GHz output
active pair        NMOS 12.6 um / 120 nm            npn13G2, Nx=2, 2.9 mA tail at tt
supply             1 V                              1.8 V (vdda)
base bias          80 Mohm, off chip                4 kohm rhigh, on die
base coupling      2 pF                             0.94 pF cap_cmim, on die
base network pole  near 1 kHz                       near 42 MHz
tuning             A-MOS varactor, 1.9 to 2.4 pF    6-bit cap_cmim coarse bank,
                                                    8-bit lv gate fine bank
bias point         bias voltage set for each        V_BE multiplier at the
                   frequency                        secondary centre tap
core power         3.01 mW                          5.19 mW with tail_dac and amp_det
                                                    (run power 61f0a34)
=================  ===============================  ===============================

The pair is npn13G2, the kit's HBT, as the specification requires. With Nx=2
each device carries 1.4 mA mean and 2.9 mA peak at tt, below the 4.5 mA of
its peak f_T, and the single-ended tank amplitude is held near 0.28 V so that V_CE stays
under the model's 1.6 V at the swing peak on the 1.8 V supply. The 80 Mohm bias
resistors, which the thesis placed off chip, become rhigh and cap_cmim on
die, so that the IP stands alone. The resistor is 4 kohm because the base
current of about 8 uA must drop under 40 mV. As a consequence the base
network's corner moves from near 1 kHz (80 Mohm, 2 pF) to near 42 MHz
(4 kohm, 0.94 pF), so the noise of the centre-tap bias and of the base
resistors reaches the bases across the whole 10 kHz to 62.5 MHz jitter band
(design review finding E11). The noise estimate carries the base network as a
source of its own, apart from the base stoppers. At tt it gives about 0.1% of
the DCO's phase noise at 1 MHz, and the stoppers are the largest source
(section 5.3).

The varactor becomes a coarse bank of switched cap_cmim and a fine bank of
switched lv gate capacitors, because a digital loop drives codes, not a
tuning voltage. The fine step is near 200 kHz, which sets a loop gain of
0.4 ps a code in a reference period. The DCO runs at twice the output, so the
CML divide-by-2 gives 50% duty whatever the tank waveform's symmetry. The
thesis biased its bases from an adjustable voltage. Here the secondary centre
tap is a V_BE multiplier at 1.67 V_BE, lifted by a feed resistor that adds part
of vdda, so the bases follow the pair's and the tail's V_BE over process and
temperature and move with the collectors' supply. The tail is a 21:1 mirror
of tail_dac's output, which the logic sets from amp_det so that the tank holds
0.25 to 0.30 V at every corner. The earlier design needed an 830 ohm rppd
across the tank to hold the amplitude spread of one flat current; with the
calibration it is gone (doc/notes/dco-calibrated-tail.rst).

The thesis gives the THD of its three topologies by FFT of the differential
output in Chapter 3.6.1. With the same devices (Table 4) the plain LC
oscillator has 2.9%, the transformer feedback alone 2.1% and the transformer
with the RC network 1.1%. At equal amplitude (Table 5) the figures are 2.0%,
0.63% and 1.1%. The dco bench gives 1.08% at tt, 0.40% at slow and 1.40% at
fast for this design (run CI 8170873, mixed).

The tank spectrum by FFT at tt is compared in the table below with that of
the same core without the RC base network, from run spectrum d1c2826
(``make spectrum``, schematic DCO with the extracted cml_div2 as its load).
In the comparison core (``benches/spectrum/dco_core_direct.spice``) each base
is driven straight from the opposite end of the secondary, with the coupling
capacitor and rhigh removed, and every other device is the same. Both start
from a 40 fC kick at the 4.0 GHz codes of tt (coarse 22, fine 126), run at
the same tail current, and are read over 32 to 40 ns, once the amplitude
moves less than 0.001% a ns. THD counts the harmonics 2 to 9.

==========================  =========  =============  =======  ======  ======  ======
core                        f (GHz)    amplitude (V)  THD (%)  HD2     HD3     HD5
==========================  =========  =============  =======  ======  ======  ======
with the RC base network    4.0035     0.308          1.10     -92.3   -39.2   -59.3
bases from the secondary    4.0008     0.311          1.15     -92.4   -38.9   -58.2
==========================  =========  =============  =======  ======  ======  ======

The harmonics are in dBc. On this core the RC base network lowers the third
harmonic by only 0.3 dB and the THD from 1.15% to 1.10%. The coupling
capacitor is about 42 ohm at 4 GHz and less at the harmonics, against 4 kohm
of rhigh, so at the tank frequency and above the network passes the secondary
to the bases almost unchanged. The suppression that the thesis reports for its
network (2.1% to 1.1% in Table 4) is therefore not reproduced here. Note that
the thesis places its transformer differently from this core, so the
comparison is close to its two transformer topologies but not the same. The
figure below shows both spectra, with the numerical floor of the FFT shaded.

.. figure:: plots/tank_spectrum_tt.png

   Tank harmonics with and without the RC base network at tt, run
   spectrum d1c2826, schematic DCO with the extracted cml_div2 load.

9. Plots
========

The plots below are drawn by the generators in ``doc/plots``, and each
caption names its source.

.. figure:: plots/tuning_tt.png

   DCO band edges (fine 0 and 255) against the coarse code at tt, dco bench.

.. figure:: plots/lock_model_tt.png

   Lock from a cold start at tt, band search included, model.

.. figure:: plots/lock_tt.png

   Detector error and fine code of the whole transistor deck from a warm
   start at tt, run CI ad11942, mixed, with the first window that passed
   the lock test shaded, where the run stops.

.. figure:: plots/phase_noise_tt.png

   DCO phase noise at tt by source, an estimate from the impulse sensitivity
   function and device noise, run of the model bench on 158f30e.

.. figure:: plots/cml_div2_layout.png

   Layout of cml_div2, drawn from its GDS.

.. figure:: plots/cml_to_cmos_layout.png

   Layout of cml_to_cmos, drawn from its GDS.
