.. ==============================================================================
.. design_review.rst    Review findings of the PLL plan and their tests
.. ==============================================================================

=============
Design Review
=============

1. Findings of the First Review
===============================

The plan was reviewed before any circuit was designed, by working concrete
cases through it. Each finding is listed in the table below with its failing
case, its severity, the fix taken into the design and the test or run that
covers it. A finding is marked covered only where that test or run exists in
this project and was run. The others name the test that is planned for them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - A 64-cycle count of one edge of fb resolves 62.5 MHz, coarser than the
       50 MHz step of coarse bit 2, so the band search can end 47 MHz low at
       the slow corner and the fine code rails with neither lock nor cal_fail.
     - fb_counter counts both edges of the 250 MHz tap (1 GHz / W a count).
       Bits 5 to 2 over 64 cycles, bits 1 and 0 over 256, up to three
       one-band corrections and a fine set from the signed count error.
       cal_fail when the correction runs out or the fine code still rails.
     - Covered: model bench lock_time row at every corner (24 cold starts,
       8 start phases with the banks at 0.9, 1.0 and 1.1), and logic bench
       cases search_phase_banks, no_band_cal_fail and dead_oscillator.
   * - R2
     - high
     - After the search the fb phase is anywhere in plus or minus 4 ns, and
       high gear with kp = 8 needs up to 22 us, so lock takes 31 to 37 us.
     - tspc_div16 reset released on a ref edge before high gear, high gear
       kp 16 and ki 1, shift on balanced decisions, integrator loaded with a
       mean at the shift.
     - Covered: model bench lock_time row, and logic bench case
       residual_error_20mhz (lock without a slip from plus and minus
       20 MHz).
   * - R3
     - high
     - ki = 1/64 needs 6 fractional bits and the integrator had 5, so low
       gear was proportional only, or ki doubled when rounded.
     - The integrator and the ki field carry 8 fractional bits, and the
       sigma-delta takes the top 5.
     - Covered: the filter case with fractional ki in tests/rtl (64 early
       decisions at ki = 1/64 move the integrator by exactly one code), and
       the model bench dj_pp_ps row at every corner.
   * - R4
     - high
     - A 1.6 us transistor run from a 100 ps error in low gear has not
       settled at its end, and a run from reset is still searching. Presets
       from a bench at another time step are 5.3 MHz off.
     - Warm start from registers in high gear at a 50 ps error, at codes
       that the loop bench finds at the same time step. The warm start holds
       its preset through high gear, and the middle gear brings low gear
       onto the static code, so the tt run needs 84 reference cycles. Slow
       and fast use the two-run form.
     - Covered at tt: lock_on_transistors_typical by the loop bench. The
       slow and fast figures and model_agreement are listed in section 3
       and stand in signoff/pending where they fail.
   * - R5
     - medium
     - A small frequency step in low gear trips a 64-decision loss of lock,
       a band hop needs the band step to 1.2%, and a slipping loop passes a
       25 to 75% early test.
     - Lock also needs no cycle slip and integrator movement under 2 codes.
       Loss of lock is a slip or 1024 decisions of one sign. A hop runs 64
       cycles of high gear with loss of lock masked.
     - Covered: logic bench cases band_hop_in_lock, step_in_lock and
       slipping_loop.
   * - R6
     - medium
     - Low gear with kp = 1/4 gives a bandwidth of 3.2 MHz, not near 2 MHz.
     - Low-gear kp = 5/32, and the model prints the bandwidth at each
       corner.
     - Covered: the default low-gear kp is 5/32 (doc/registers.rst), and
       the model bench prints bandwidth_mhz at every corner. With ki 1/64
       the loop is second order and peaks, so the model gives about 3 to
       5 MHz, not 2.0 MHz (doc/notes, low-gear-bandwidth), against the
       12.5 MHz limit.
   * - R7
     - medium
     - With 1.0 V peak differential swing the off device's V_CE and the on
       device's V_BC add to 1.89 V, past the model's 1.6 V limit.
     - Single-ended tank amplitude about 0.4 V with at most +0.3 V forward
       V_BC, V_BE taken at -40 C.
     - Covered: the dco bench prints vce_peak_v, vbc_peak_v and lv_stress_v
       at every corner.
   * - R8
     - medium
     - Benches and faults add up to about 250 CPU-minutes, over the
       30-minute aim of CI, and a long loop run came near the run limit.
     - The loop bench characterises only the codes that it needs. spe is
       held to 1 minute a sample by starting each step from a preset divider
       state. Faults aim at short benches.
     - The CI wall time on 8 cores is stated in the README. The loop bench
       itself is over its 20-minute budget (signoff/pending).

2. Findings of the Second Review
================================

A second reading of the plan found the cases in the table below. Each was
checked against the design as built, by the shortest run that shows it where
the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - medium
     - In lock the tap edge that changes the Gray count comes a stage delay
       before the ref edge that samples it, so at some corner jitter decides
       which count is sampled. A 256-cycle window then reads 1023 or 1025
       and a locked loop reports a slip, although a real slip is four counts.
     - From the start of low gear keep a running difference between the
       tap count and four times the reference count, and report a slip only
       when it moves by two or more counts.
     - Covered: fb_counter keeps the running difference, and logic bench
       case tap_next_to_ref holds lock with tap edges within 3 ps of the ref
       edge. The logic fault logic_slip_one_count makes that case fail.
   * - S2
     - medium
     - The integrator recovers from the high-gear pull-in with a 16-cycle
       time constant, so a 64-cycle mean loaded at the shift is about 2 codes
       off and low gear then rings for hundreds of cycles.
     - The integrator is loaded with its mean over the last 16 cycles of the
       clean stretch, while the run test keeps its full window.
     - Covered: the gear-shift case of the filter testbench in tests/rtl,
       and the transistor loop run at tt. That run still starts low gear
       about one code off, for a reason of its own (doc/notes,
       low-gear-offset), which the middle gear now mends. The band hop is
       covered by logic bench case band_hop_in_lock.
   * - S3
     - medium
     - After a warm start the band step was never measured and is zero, so
       a later band hop offsets the integrator by nothing and low gear rings
       at about 400 ps or loses lock.
     - The measured band step is a register, stored and restored with the
       coarse code and integrator. If it is zero at a warm start, the normal
       search runs.
     - Covered: logic bench case zero_band_step (the search runs and
       stores the band step).

3. Findings of the Review of the First Loop
===========================================

The first transistor loop was read again, netlist by netlist, and rerun from
other starts and at slow and fast. Its findings are listed in the table below
with the fix taken and the test or run that covers each. A figure names the
run that made it and whether it comes from the model or the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - L1
     - high
     - The lock row passed on a drifting phase, because any ramp under
       40 ps across the 32 judged cycles stayed within 20 ps.
     - Lock is judged in measure/lock.py over the last 32 cycles by the
       error (within 20 ps), its least-squares slope (under 0.05 ps a
       cycle), 25% to 75% early decisions, a fine span of at most 2 codes,
       low gear throughout and one fb edge in every reference period.
     - Covered: tests/test_lock.py (a 0.1 ps-a-cycle drift inside 16 ps
       fails, 0.03 passes, the slope is within 10% of the known one, a
       high-gear tail and a slip fail), and the loop bench, which prints
       each part of the verdict.
   * - L2
     - high
     - Low gear started about one code off, from the integrator mean and
       the fine bank's 100 ns gate-bias memory.
     - The middle gear loads the mean applied code over whole limit cycles
       and lands the phase on the change; the fine bank's gate common mode
       settles in under 20 ns.
     - Covered: logic bench cases low_gear_start and warm_start_settling
       (model), the dco bench figure fine_settle_ns (schematic), and the tt
       loop run of CI (low gear at cycle 39, within -3.2 to -2.8 ps and
       one fine code over its last 32 cycles).
   * - L3
     - high
     - The loop deck stopped at slow and fast from its 0.6 V tank preset,
       and the slow placement run saw no fb edge by 74 ns.
     - Tank preset 0.4 V / coil_q. The bias and DCO core start from their
       operating point, and the first reference edge is placed on the first
       fb edge after two periods within 1% of the reference period, never
       at a fixed time.
     - Covered: loop bench at every corner (the short transistor runs at
       slow and fast start this way).
   * - L4
     - high
     - bias_gen was PTAT and the DCO benches used an ideal 200 uA, so
       ibias_dco spanned 144 to 291 uA and the pair's forward V_BC reached
       0.50 V.
     - bias_gen adds six PTAT units to twelve V_BE/R units, so ibias_dco is
       flat over temperature, and cts comes from a V_BE multiplier above the
       tail. The dco, duty and loop benches are biased from bias_gen.
     - Covered: bias bench rows (ibias_dco 180.7 to 227.6 uA over the
       corners and crossings) and the dco bench stress rows at every corner.
       The crossings still miss V_BC (doc/crossings.rst, signoff/pending).
   * - L5
     - high
     - cml_div2 and cml_to_cmos gave 43.6% duty at slow and cold with that
       crossing's 0.22 V tank, and the duty bench drove 0.4 V with ideal
       bias.
     - ibias_cml and ibias_conv go as 1/R of rppd, as the CML loads do, so
       the swing holds. cml_div2's clock pairs lose their tail and are biased
       from a replica. The duty bench drives a tank at the DCO's amplitude at
       each band end and is biased by bias_gen.
     - Covered: output_duty, output_duty_mismatch and divider_range (3.4 and
       4.6 GHz) at every corner, and the crossing runs.
   * - L6
     - medium
     - The 900 ohm tank damping resistor cost about 1.7 dB of phase noise
       and did not fix the bias spread.
     - Kept at about 830 ohm of rppd, because without it a development run
       at fast gave 0.60 V of V_BC and 1.43 V of thin-oxide stress. Its cost
       is estimated at 1.5 dB of phase noise (tank 354 to 249 ohm at tt).
     - Covered: dco bench amplitude and stress rows; doc/notes,
       dco-tank-damping (an estimate, not a noise simulation).
   * - L7
     - medium
     - The thermometer decoder in dco_fine glitched thin-oxide gates to
       1.325 V at fast and was a quarter of the loop deck's devices.
     - fine_decoder in the logic drives 4 binary and 15 unary lines from
       one flop a line, decoded from the filter's next value, so the latency
       stays one cycle. dco_fine holds one inverter a line.
     - Covered: the RTL testbench checks the lines against the filter code
       every cycle; the dco bench prints lv_stress_v at every corner.
   * - L8
     - medium
     - The loop bench took 62 CPU-minutes at tt for 0.9 us, and CI would
       pass 120 minutes on a 2-core machine.
     - The tt run is 70 reference cycles from a warm start that reaches low
       gear near cycle 40; slow and fast use the two-run form.
     - Covered: .ci/run prints the CPU minutes of the whole run, and the
       loop bench prints its own.
   * - L9
     - medium
     - The first decision after a warm start came from a flop that last
       sampled a stopped divider, and an X on early reached the integrator.
     - The first decision after enable or a warm start is discarded.
     - Covered: logic bench case stale_first_decision (X on early) and the
       reset bench.
   * - L10
     - medium
     - The shift acted as a timer, and WINDOW written below the clean count
       delayed it to decision 287, because the test was an equality.
     - Greater-or-equal window test; the balance and run tests skip the
       pull-in run, and a warm start holds its preset through high gear.
     - Covered: logic bench case window_write_high and the RTL shift cases.
   * - L11
     - low
     - The loop deck put no load on ref, early and tap, no wire load on the
       code nets and a fixed 100 ps logic delay; the dco bench loaded the
       tank with nothing; the bias start-up bench ran nowhere.
     - The loop deck loads ref with a kit clock buffer, early with a kit
       flop and tap with two toggling kit flops, puts 10 fF on every code
       net, and takes the logic delay from a kit flop's clock-to-Q at the
       corner. The dco bench is loaded by cml_div2, and bias is a bench of
       the configuration.
     - Covered: loop bench (logic_delay_ps printed), dco bench, bias bench.
   * - L12
     - low
     - The filter testbench caught 8 of 15 mutants and checked 3 of 9
       register reset values.
     - Every reset value and readback is checked, and the reset test covers
       every output.
     - Covered: logic bench case registers, the RTL testbench and the
       reset bench (46 output bits checked).
   * - L13
     - high
     - Low gear never settled, because about 4 ps of hysteresis sat in the
       detector path.
     - The detector's NAND set-reset latch loaded oa and ob differently in
       its two states. A kit inverter on each node now drives a NOR latch.
     - Covered: the hysteresis bench ramps the fb skew up and down through
       zero with the state carried over (row detector_hysteresis, within
       0.5 ps at every corner; 3.95 ps at tt before the fix). The model
       takes its offset and hysteresis from the same deck, and the tt
       loop run of CI holds a slope of 0.003 ps a cycle and 0.45 ps
       peak-to-peak over its last 32 cycles.

4. Findings of the Review of the Changed Plan
=============================================

The changed plan was read again by arithmetic alone. Its findings are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - C1
     - high
     - A flat bias alone cannot hold a 0.30 to 0.45 V amplitude window,
       and 2A + V_BE reaches about 2.0 V at fast and cold.
     - The limits that matter are held instead: V_CE and V_BC at every
       code that the search tries, and an amplitude that cml_div2 divides.
     - Open. The stress rows hold at tt, slow and fast (V_BC 0.298 V at
       fast), but the crossings miss V_BC and the slow band bottom has a
       0.12 V amplitude. The tail DAC set from a tank peak detector is not
       built (signoff/pending, tail_dac).
   * - C2
     - high
     - A mean of the applied code over the 20 or so cycles that high gear
       leaves can be 0.8 code off, so low gear settles only after about 127
       cycles.
     - A middle gear (kp 2, ki 1/8) loads the mean applied code over whole
       limit cycles, 8 to 64 decisions.
     - Covered: logic bench low_gear_start (worst 0.25 code over a sweep
       of the static code's fraction, model) and warm_start_settling.
   * - C3
     - high
     - The whole transistor run does not fit 30 CPU-minutes at a corner.
     - The whole run stays at tt, and slow and fast use the two-run form;
       whole runs there are the make target loop-whole.
     - Covered at tt: the whole tt run on the drawn blocks took 35.2
       CPU-minutes and each two-run corner about 28 in the CI run on
       0bb22ff. There the settling run is not judged locked at slow or
       fast (signoff/pending), while make loop-whole locked the whole deck
       at slow (35.3 CPU-minutes) and fast (42.0).
   * - C4
     - medium
     - The bench budgets added to 214 CPU-minutes before faults.
     - 200 CPU-minutes in all with faults, the tt loop under 40 and every
       other bench under 15 at a corner.
     - Covered: .ci/run prints the CPU minutes of the whole run. The CI
       run on 0bb22ff, with the drawn blocks, took 196.3 CPU-minutes with
       its faults (2,852 s of wall time on 8 cores), with the tt loop at
       35.2 and each two-run corner at about 28, over the 15 a bench was to
       stay under.
   * - C5
     - medium
     - A slope test checked only at 20 times its limit would not catch an
       estimator off by a factor of 2.
     - Known answers at 0.1 ps a cycle (must fail) and 0.03 (must pass),
       and the printed slope within 10%.
     - Covered: tests/test_lock.py.

5. Findings of the Layout
=========================

The divider and converter were drawn, checked by DRC and LVS, extracted for
capacitance and put back into every bench that holds them. The findings met
on the way are listed in the table below. A figure names the run that made it
and whether it comes from the schematic or the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - D1
     - medium
     - On the first layout the divider's extracted swing at 4.6 GHz with
       0.239 V of tank was 638 mV at slow against 833 mV on the schematic.
       The two drain tracks of each pair ran side by side, with 10.3 fF
       between outp and outn.
     - The tail track runs between the two drain tracks of each pair, which
       cut that capacitance to 5.8 fF (doc/notes/layout-cml-div2-swing.rst).
     - Covered: output_swing row of signoff/cml_div2.toml at every corner,
       extracted.
   * - D2
     - low
     - With the divider drawn, its schematic lost its estimated output wire
       loads, so a converter bench driven by the schematic divider would see
       a lighter source than the drawn one.
     - The converter's row runs the duty bench with the schematic divider,
       so its source lacks only the divider's own wiring. The whole path on
       both drawn blocks is judged by the output_duty rows of pll.toml.
     - Covered: converter_duty row of signoff/cml_to_cmos.toml and
       output_duty of signoff/pll.toml at every corner.
   * - D3
     - low
     - The converter's A B B A input pair cannot route both gate nets as
       mirror images, so inp carries 3.61 fF against 2.98 fF on inn, about
       0.25 ps through the divider's 400 ohm. It delays both crossings of
       the input alike, so it does not move the duty.
     - inp and inn leave between the A and B devices and run down the sides
       at equal distances from the centre. The rest is accepted.
     - Covered: capacitance extraction and the converter_duty row of
       signoff/cml_to_cmos.toml.
   * - D4
     - high
     - With both drawn blocks extracted, the loop bench found no operating
       point at tt, and with a 10 Gohm shunt the clean-clone CI run on
       458e0a8 still found none at slow. The first Newton pass meets NaN in
       every run of the deck, whose DC point has the converter's inverters
       at their switching points, and whether gmin stepping recovers turned
       on small changes of netlist, corner and shunt.
     - rshunt=1e10 in the [spice] options of signoff/pll.toml, bias_gen's
       nodes seeded from its own operating point, and every later
       characterisation seeded from the first one's point
       (doc/notes/loop-op-extracted.rst).
     - Covered: loop bench at tt, slow and fast in the clean-clone CI run on
       0bb22ff, on the drawn blocks.
   * - D5
     - medium
     - The duty bench left out the 5 fF routes from the divider to the
       converter that the loop deck carries, so it saw a lighter load than
       the loop.
     - duty.sp carries the routes between blocks of pll_analog.spice, and
       every wire load inside the drawn blocks comes from their extraction.
     - Covered: output_duty and output_duty_mismatch rows, extracted divider
       and converter.
   * - D6
     - medium
     - A dropped via in a block script would leave a layout that no row on
       the schematic can see.
     - LVS of each drawn block on every CI run, with a planted fault that
       leaves out the Via3 of three slave latch columns of cml_div2.
     - Covered: fault layout_slave_via_missing of signoff/cml_div2.toml,
       caught by LVS.
   * - D7
     - high
     - With the first extracted converter (1 kohm loads) the duty bench gave
       no clock at 4.6 GHz at the slow_cold crossing (ss, 1.14 V, -40 C, wcs
       passives), where the schematic had given 48.75%. Behind the coupling
       capacitor and 61 fF of drawn wiring the inverter gates swung only
       0.42 to 0.70 V, and the cross-coupled keepers held the output at
       0.87 V.
     - The converter's loads are 1.5 kohm (rppd 5.4 um), which gives 0.36 V
       at the inverter gates at slow_cold
       (doc/notes/layout-cml-to-cmos-speed.rst).
     - Covered: duty bench of benches/crossings.toml at the six crossings,
       extracted divider and converter (doc/crossings.rst, section 3.2), run
       by make crossings outside CI; converter_duty of
       signoff/cml_to_cmos.toml at the three signoff corners in CI.

6. Findings of the Noise Estimate and the Flow
==============================================

The noise estimate, the tank spectrum against a core without the RC base
network and the logic's implementation flow were built against findings E11
and E14 of the review of the calibrated loop. Their rows and what covers them
are listed in the table below. Every figure is an estimate or a development
run outside CI, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - E11
     - medium
     - The RC base network's corner is near 42 MHz (4 kohm, 0.94 pF), where
       the original's 80 Mohm and 2 pF put it near 1 kHz, so the noise of
       cts and of the base resistors reaches the bases across the whole
       jitter band.
     - The base network is a source of its own in the noise estimate. It is
       the largest source at 1 MHz at every corner (-108.6 dBc/Hz at tt, of
       which -111.6 dBc/Hz from each 250 ohm base stopper), and the DCO
       misses the -110 dBc/Hz stretch row (-105.5, -101.3 and -107.1 dBc/Hz
       at tt, slow and fast). The random jitter is met (0.407, 0.569 and
       0.344 ps rms). Halving the stoppers, doubling the damping resistor
       and doubling the pair gained at most 2.8 dB (slow, damping), and each
       left the common-mode mode of the bases undamped or the pair's V_BC
       past 0.3 V at fast, so none was adopted (development runs on copies
       of 593e9b3, doc/notes/dco-phase-noise.rst). A filtered cts has not
       been tried (signoff/pending, dco_phase_noise_stretch).
     - Covered: model bench rows random_jitter and dco_phase_noise, with
       the contribution of each source printed (CI run on dfd0c56;
       doc/notes/noise-estimate.rst).
   * - S1
     - low
     - The RC base network is the technique credited with narrowing the
       oscillator's transfer and suppressing harmonics, but no run had
       compared the core with and without it.
     - A tank spectrum bench runs the same core with each base driven
       straight from the secondary. At tt the network lowers the third
       harmonic by 0.3 dB and the THD from 1.15% to 1.10%, because the
       coupling capacitor is about 42 ohm at 4 GHz. The datasheet states
       this plainly.
     - Covered: make spectrum (benches/tank_spectrum.toml) on d1c2826,
       outside CI; doc/datasheet.rst section 8.
   * - E14
     - low
     - early leaves the detector's retiming flop near the ref_clk edge at
       which the logic samples it, so the loop's latency rests on a margin
       that no constraint carried.
     - The netlist retimes early on the falling ref edge, and the SDC
       constrains it against that edge (0.40 ns max at slow, 0.16 ns min at
       fast from the kit flop and its clock inverter), so the flow reports
       its hold and setup. Its hold slack is about +4.1 ns at both corners.
     - Covered: flow bench rows hold_slack_slow and hold_slack_fast
       (CI run on dfd0c56, +0.224 and +0.064 ns worst over all
       paths).
   * - T1
     - high
     - The logic misses its 8 ns period in the stock flow: -13.87 ns at slow
       and -3.44 ns at fast with the 5% derate. The middle gear divides a
       selected sum by its length within one cycle (-10.48 ns register to
       register at slow), and early reaches the divider, the filter and the
       fine decoder in half a period. The repair adds about 2,900 buffers,
       and the flow reports 29.3 mW at slow with default activity against
       the plan's 2.0 mW.
     - Partly fixed. Every result that depends on early is worked out for
       both outcomes from the registers and early only selects, the mean is
       a multiply by a tabled reciprocal (exact for every sum and length, in
       ``span_mean_tb``), and the gains come from one-hot flops, with the
       RTL testbench and logic bench output unchanged. A development run of
       ``flow/run.sh`` on 702aa54 met setup at fast (+0.95 ns) and missed it
       at slow by 0.83 ns. With the next gear's gains and the coarse lines
       registered and the manual fine code applied after the thermometer, a
       run on b8d12c0 missed it by 0.094 ns (+1.089 ns at fast).
     - Covered: flow bench rows setup_slack_slow and setup_slack_fast;
       setup_slack_slow in signoff/pending with its attempts
       (doc/notes/logic-setup-slack.rst).

7. Findings of the Calibrated Loop's Review
===========================================

The settling run, the run length, the model's parameters, the supervision in
the logic and the bench run times were rebuilt against findings E4 to E10 and
E13 of the review of the calibrated loop. Their rows and what covers them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - E4
     - high
     - The settling run of the two-run form failed at slow and fast. The
       option rshunt=1e10 also shunted the behavioural DCO's phase node,
       which reached 3,023 V after 90 cycles at fast, and the leak took about
       300 kHz off the DCO, 3.2 kHz a cycle against low gear's 3.8 kHz a
       cycle of slew. The event-driven dividers then put fb on the 5 ps grid.
     - The behavioural DCO integrates only its phase deviation from a 1/f^2
       fit of the corner's tuning table, and the dividers, converter and
       buffer are smooth functions of that phase with the fb edge fitted to
       the transistor divider's (doc/notes/settle-fb-quantisation.rst). In
       the CI run on e511f09, with the bank lines at the SDC's budget, the
       settling run reached low gear at cycle 61 (slow) and 70 (fast) and
       was judged locked at cycles 92 and 101.
     - Covered: loop bench row lock_on_transistors at slow and fast.
   * - E5
     - high
     - The loop run's length suited its one start. From two other warm
       starts at tt the whole deck reached low gear at cycles 86 and 98,
       past the bench's 84 cycles.
     - Partly fixed. Every loop run is bounded by the model's shift cycle
       for the same start plus 32 plus 24 cycles, and its figures come from
       the first window of low gear that passes the lock test. The settling
       run at slow and fast is run in segments and stops there (78 and 81
       cycles against 91 before, development runs). The whole deck at tt
       still runs to its bound in one transient, because ngspice in pipe
       mode ended without a message when it was resumed after the first
       breakpoint. Each run's log ends with its step counts.
     - Covered: tests/test_loop_segments.py (the bound grows for a larger
       phase error and a fine code 13 codes off, the judge stops at the
       first passing window and fails on a truncated segment); loop bench;
       signoff/pending, loop_run_length.
   * - E6
     - high
     - Loss of lock was never tested, and the logic bench killed 11 of 22
       RTL mutants. A lock that never drops, a loss ignored in low gear and
       a long-run loss that never fires passed every bench.
     - Logic bench cases loss_frequency_step (a 40-code step after lock, one
       loss pulse, high gear, relock once it is removed) and loss_long_run
       (exactly 1024 decisions of one sign). ``make mutants`` applies 26
       RTL slips from tests/mutants to a copy. Its first run killed 21. The
       survivors showed a lock declared without balance, the 256-cycle end
       timer never reached, a hop that offset the integrator the wrong way
       and a search correction that no case needed, and each got a case or
       a check. The last run killed 26 of 26, two of them also by the RTL
       testbench.
     - Covered: logic bench; make mutants, outside CI.
   * - E7
     - high
     - After a 200-code step the loop sat in high gear with the integrator
       railed and cal_fail low, and a warm start at an unreachable code
       slipped 42 times, because loss and hops needed lock.
     - A fine code within 8 codes of an end for 256 cycles in high gear or
       in unlocked low gear, or 2,048 high-gear decisions without lock, hops
       one band. A second hop the same way without lock restarts the
       search, and a restart due again before lock sets cal_fail in state
       10 (doc/registers.rst). A slip ends low gear after the first lock
       window even without lock.
     - Covered: logic bench cases reach_step_200, reach_warm_start,
       reach_near_end and reach_cal_fail.
   * - E8
     - medium
     - The band search's residual could be 20 MHz where one count is
       3.9 MHz, a search stopping at bit 1 stored a band step of 0xFFFF,
       and a hop after a cold start was never run.
     - The search's residual is judged to one count, the stored band step
       against the measured one within one count, and a hop follows a cold
       start.
     - Covered: logic bench cases search_phase_banks, band_step_stored and
       search_correction.
   * - E9
     - medium
     - STATUS was read only while idle, cal_fail could survive a restart,
       rewriting CTRL while locked dropped lock for 257 cycles without a
       word in the register map, and a port write in the cycle of
       search_done dropped the measured band step.
     - STATUS is read while locked and while failed, a restart clears
       cal_fail, a CTRL rewrite while running leaves lock alone (stated in
       doc/registers.rst), and the search's band step wins over a port
       write on the same edge.
     - Covered: logic bench cases status_in_lock, reach_cal_fail and
       band_step_stored; RTL testbench.
   * - E10
     - medium
     - The model took stated values for the logic delay, the DCO start, the
       detector's offset and jitter, an average fine step and no bank
       settling, and its dj_pp held a random decision band of 0.93 ps.
       model_agreement was 25.25% at tt in CI.
     - Partly fixed. The model bench and the loop bench's model_gap measure
       the clock-to-Q, the detector offset on the divider's fb and fbb (the
       hysteresis deck), the local fine step, the bank's dead time and its
       gate settling at the operating code, and dj_pp comes from a
       noiseless run (0.83 ps at tt). The logic delay is the SDC's budget
       for the bank lines (G2). The DCO start is still stated, and
       model_agreement is 25.05%, 3.96% and 30.21% at tt, slow and fast in
       the CI run on e511f09 (24.26%, 3.25% and 38.96% on 3fea5f2;
       doc/notes/model-agreement.rst, three attempts).
     - Covered: model bench; loop bench row model_agreement;
       tests/test_model.py; signoff/pending.
   * - E13
     - medium
     - CI took more CPU than its budget. The hysteresis bench alone ramped
       240 reference cycles at each corner, about 10 CPU-minutes a corner
       against 2.
     - Partly fixed. The clean-clone CI run on ad11942 took
       158.4 CPU-minutes against 180 (171.6, 174.3 and 192.0 in the earlier
       runs on 4257bf3, 8170873 and 4d61560), with the loop at 26.68, 15.47
       and 15.50 at tt, slow and fast. The loop decks keep the whole analog
       half on transistors, and their kit buffers and tap flops became the
       logic's pin drive and load. The wall time of 2,720 s is 20 s over 45
       minutes.
     - Covered: .ci/run CPU total; signoff/pending, ci_cpu_budget.

8. Findings of the Review of the Flow, Noise Estimate and Supervision
=====================================================================

The logic was rebuilt and the loop's logic delay taken from the SDC against
findings G1 and G2. The detector benches, the two-run form, the noise
estimate and the CI run time were then taken up against findings G3 to G6,
with E13 of the review of the calibrated loop and P3 of the plan's review.
Their rows and what covers them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - G1
     - high
     - The logic missed setup at slow by 0.986 ns and took 722 flops,
       163,047 um2 of cells, 12.19 mW at tt and 65.5 CPU-minutes of flow.
       Every decision-dependent result was formed for both outcomes of
       early, the middle gear's mean was a multiply by a tabled reciprocal,
       and six 16-bit gains had registered copies.
     - Partly fixed. early reaches only the filter and the fine lines; every
       other test reads it from a flop a cycle later (early_q), with the lag
       written beside the code. The middle gear's mean is a whole-cycle span
       divided serially, one quotient bit a cycle, and the gear changes at
       the next change of decision after it lands
       (doc/notes/lean-middle-gear.rst). Gains are a mantissa and a shift
       (integral gains a shift), with no copies. Every load after the search
       comes from a register. The shift and lock tests share one decision
       window. The CI run on e511f09 meets setup at slow (+0.276 ns) and
       fast (+1.146 ns), hold at both, and routes clean, with 465 flops,
       102,539 um2, 7.625 mW at tt and 36.98 CPU-minutes of flow bench;
       flops, area, power, the +0.5 ns margin and flow CPU stay open with
       their attempts (doc/notes/lean-logic-flow.rst). The
       logic bench passes 26 of 26 cases (warm_start_settling now judged
       within 90 cycles, because middle gear lasts about 15 cycles longer),
       the RTL testbench 75 of 75 checks, the reset bench 0 unknown of 46,
       and the 36 mutants of the new RTL are all killed, three of them only
       by the RTL testbench.
     - Covered: flow bench rows setup_slack_slow, logic_flops, logic_area,
       logic_power_tt, setup_margin_slow and flow_bench_cpu; logic, reset
       and model benches; tests/test_rtl.py; make mutants; signoff/pending.
   * - G2
     - high
     - Every loop run and the model took the logic delay as one kit flop's
       clock-to-Q (189.8 ps at tt), while the routed logic put the bank codes
       about 2 ns after the ref edge at slow.
     - Fixed. flow/constraint.sdc states when the bank codes are due after
       the ref edge at the pin (2.0 ns at slow, 1.2 ns at fast, 1.6 ns at tt
       between them), and the output delay follows the slow figure. The flow
       bench prints the latest bank line's routed arrival at slow and fast
       (1.52 and 0.65 ns in the CI run on e511f09) and holds each to its budget.
       The loop deck delays the bank lines by the budget after the
       cosimulated logic, and the model takes the budget plus the bank's
       dead time (1.772 ns at tt); both benches print the delay used. In the
       CI run on e511f09 the model bench gives lock in 17.62, 17.11 and
       18.66 us, 0.83, 1.04 and 0.92 ps of limit cycle and 4.47, 4.42 and
       4.65 MHz of bandwidth at tt, slow and fast with it, the loop locks at
       every corner, and model_agreement is 25.05%, 3.96% and 30.21%.
     - Covered: flow bench rows bank_arrival_slow and bank_arrival_fast;
       tests/test_budget.py, tests/test_benches.py and tests/test_model.py;
       loop and model benches.
   * - G3
     - high
     - The model took its detector offset from decks that timed fb at its
       own vdd/2 crossing and ref at an ideal source, while the loop's error
       times fb at the fb-fbb crossing and ref behind the loop's driver and
       loads. The spe bench gave -6.04 ps at tt and the whole deck locked at
       a mean of -2.92 ps.
     - Fixed. The spe and hysteresis decks drive ref through
       the loop's source, 50 ohm and kit buffer with its wire, clock-tree
       root and early flop, load fb and fbb with the loop's wires and time
       fb at the fb-fbb crossing (doc/notes/detector-edges.rst). The loop
       decks then drove the bank lines through kit buffers, which put their
       own delay (about 110 ps at tt) after the SDC's budget at the logic's
       pin; each line now comes from the pin through the buffer's drive
       resistance from the kit's Liberty (doc/notes/loop-runtime.rst). At tt
       the hysteresis deck gives -3.04 ps and the whole deck locks at a mean
       of -3.00 ps, 0.03 ps apart, and model_agreement is met at every
       corner: 4.99%, 3.12% and 10.37% at tt, slow and fast (development
       runs on e03f164 and ab1c465, attempt 6 of
       doc/notes/model-agreement.rst). The model's shift to low gear comes at
       cycle 45 against the run's 57 at tt. The middle gear's limit cycle
       lasts about eight cycles and the shift comes at one phase of it, so
       one decision flipped early moves the shift by a period; the run still
       locks 13 cycles inside its bound.
     - Covered: loop bench rows detector_offset_in_loop and
       model_agreement at every corner; tests/test_benches.py and
       tests/test_pins.py.
   * - G4
     - high
     - The ten transistor cycles at slow and fast started in high gear,
       where a settled code several codes off still passed.
     - Fixed. The ten cycles start in low gear from the
       settling run's integrator and sigma-delta residue, which the RTL
       replays from the run's own decisions and must match at every edge,
       with the reference placed 0.5 ps late of the detector offset on the
       loop's edges. measure/short_run.py judges exactly 32 DCO cycles a
       period, every error within 20 ps, both decisions, a first decision
       that opposes the step with a correction of the right sign, read from
       the replayed integrator because the codes' dither hides it, and the
       drift at the held code within 0.25 code of the behavioural DCO's. At
       fast the behavioural DCO had run 2 codes off: the logic's input
       bridges shortened the loop deck's time steps, the fit's shape missed
       the operating codes, and at slow the characterisation read the
       frequency before the amplitude settled. The fitted runs now carry
       the bridges, read from 7 ns and include one at the operating codes,
       and the short placement boots in low gear as the run does
       (doc/notes/short-run-from-lock.rst). Slow and fast pass, with drifts
       of -0.201 and +0.212 code (development runs on ab1c465).
     - Covered: loop bench row lock_on_transistors at slow and
       fast; tests/test_short_run.py on the traces in tests/cases/short_run/
       (code 2 off, wrong sign, slipped cycle, truncated, garbled, dithered
       codes with the replayed integrator, and traces of CI and development
       runs).
   * - G5
     - medium
     - The random jitter took a stated 0.5 ps for the detector, fitted the
       loop at a decision jitter without it, and had no clock-path source.
     - Fixed. The detector's jitter comes from .noise of bbpd frozen at the
       bias points of its decision on the loop's edges, and the clock path's
       additive jitter (cml_div2, cml_to_cmos, clk_buffer, tspc_div16) from
       .noise at its edges over the slew there, the divider's within the
       loop bandwidth and the output path's in full. The low gear's transfer
       is taken at the estimate's own total decision jitter, found as a
       fixed point. Development runs of the model bench on 158f30e gave
       0.350, 0.641 and 0.294 ps of random jitter at tt, slow and fast, the
       detector 0.016, 0.024 and 0.011 ps of it, with decision jitter of
       0.556, 0.788 and 0.516 ps (estimates, doc/notes/noise-sources.rst).
     - Covered: model bench rows random_jitter and low_gear_bandwidth;
       tests/test_edge_noise.py.
   * - G6
     - medium
     - CI took 268.3 and 311.1 CPU-minutes against 180. The tt whole deck
       ran to its bound because a resume had crashed, the flow took 65.5
       CPU-minutes, and the fault on the model bench reran the noise
       estimate at every corner.
     - Partly fixed. The tt whole deck resumes from its
       breakpoints in one ngspice process and stops at its first window that
       passes the lock test, with its start, bound, lock test and netlists
       unchanged. The loop decks drive the bank lines from the logic's pins
       through the buffer's drive resistance and load tap with the counter's
       pin capacitance, where 28 kit buffers and two flops had taken about a
       third of the device evaluations (doc/notes/loop-runtime.rst). The flow
       keeps one pin access point per cell pin and writes its metric reports
       at the final step only (doc/notes/flow-cpu.rst). In the clean-clone CI
       run on ad11942 the tt deck locked at cycle 88 of 101 in 26.68
       CPU-minutes, the two-run form took 15.47 and 15.50, the model bench
       5.57 to 5.82 a corner and the flow 6.80, each within its line of the
       bench budget, and CI took 158.4 CPU-minutes and 2,720 s. The noise
       estimate stays in the model bench, because the locked limits name
       random_jitter, dco_phase_noise and low_gear_bandwidth as model
       figures, so the fault on the model bench reruns it at every corner and
       the faults took 587 s. Still open for the faults' line and the wall
       time.
     - Covered: .ci/run CPU total and wall time; loop bench
       cpu_minutes; flow bench row flow_bench_cpu; signoff/pending,
       ci_cpu_budget and noise_bench.
   * - E13
     - medium
     - CI took more CPU than its budget, and most of the loop deck's time is
       device evaluation.
     - Partly fixed. The total was under 180 CPU-minutes in two runs
       (171.6 on 4257bf3, 174.3 on 8170873) and over it in a third of the
       same code (192.0 on 4d61560),
       with the loop runs stopped once judged (tt 32.12, slow 18.90, fast
       19.96). The loop decks still run the whole analog half on
       transistors, and the wall time of 2,974 s (3,038 s on 8170873) is over
       45 minutes.
     - Covered: .ci/run CPU total; signoff/pending, ci_cpu_budget.
   * - P3
     - high
     - The plan's bench budgets summed to about 179 CPU-minutes before the
       hysteresis and amp_det benches, the drawn configurations and the
       faults.
     - Partly fixed. CI's whole run, faults and drawn
       configurations included, took 158.4 CPU-minutes against the table's
       180 in the clean-clone run on ad11942. The loop, model and flow benches
       were within their lines, the faults and drawn configurations were
       not, and the dco bench, which prints no CPU figure of its own, spent
       9.2 to 9.7 minutes of wall time a corner against its 9 CPU-minutes. The amp_det bench is
       not built (signoff/pending, amp_det), and the dco bench's start-up
       judgement, which the table gives 9 CPU-minutes a corner, is not built
       either (signoff/pending, dco_startup_judgement).
     - Covered: .ci/run CPU total; signoff/pending, ci_cpu_budget.

9. Findings of the Amplitude Calibration
========================================

The DCO's tail current is now set by calibration, and the dco bench judges
start-up, against findings E1, E2 and E11 of the review of the calibrated loop,
P1, P4 and P5 of the review of the changed plan, and E15 of the cold start at
slow. Their rows and what covers them are listed in the table below. The figures come from development runs of
``signoff sim`` on the schematic, each named by its commit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - E1
     - high
     - At slow the DCO died at its lowest codes and was weak below
       mid-band, and the dco bench hid it by reading a tank kicked with
       36 mA for 3 ns.
     - Fixed. Each judged code starts from a 0.5 mA, 20 ps kick and is read
       over at least 10.2 ns; it lives when its envelope changes by less
       than 0.5% a ns over the last 2 ns at or above the divider's 0.2 V
       (measure/startup.py). The search's first code, both band ends and the
       two weakest codes of the sweep are judged, and the band rows are taken
       over living codes only. With bias_gen's flat current the bench found
       54 search codes not living at slow (f0a5dc8); with calibration it
       finds none at tt, slow and fast, with bands of 3.539 to 4.363, 3.382
       to 4.180 and 3.714 to 4.562 GHz and overlaps of 67.9, 59.9 and 74.0%
       (clean-clone CI run on 2bfb200).
     - Covered: dco bench rows dead_codes, dco_low_end, dco_high_end and
       band_overlap at every corner; tests/test_startup.py (a sine decaying
       1% a ns is dead, a steady one lives, a growing one is unsettled, a
       truncated record fails).
   * - E2
     - high
     - One flat tail current could not hold the amplitude over band and
       corners, the enable switch in the V_BE multiplier's return moved cts,
       and the 830 ohm damping resistor cost an estimated 2.5 dB.
     - Fixed. tail_dac sets dco_core's reference at ibias_in x 0.016 x
       (21 + code), and amp_det reads the tank against 0.25 and 0.30 V. The
       sequencer walks the DAC into the window before the search, reads
       amp_lo in every count window and walks it again at the chosen band
       when the tank reads above the window there. The en
       switch is a PMOS in the multiplier's feed, a feed resistor lifts cts
       with part of vdda, and the damping resistor is removed. At 0.275 V
       the limits hold at every corner and at both review crossings
       (doc/notes/dco-calibrated-tail.rst). The dco bench's DAC codes at the
       4.0 GHz codes are 18, 33 and 9 at tt, slow and fast, and the worst V_CE
       and V_BC over the band are 1.42, 1.54 and 1.41 V and 0.241, 0.257 and
       0.243 V (development runs on fd65751). Power on the analog half at tt
       is 12.88 mW against 15.46 mW (run power 61f0a34).
     - Covered: dco bench rows dac_margin, vce_peak, vbc_peak and the
       calibrated code's figures; logic bench cases amp_from_below,
       amp_from_above, amp_dac_rails and tank_dies_in_search; model cold
       start with the amplitude step (lock_time).
   * - E11
     - medium
     - The base network's 42 MHz corner lets the noise of cts and of the
       base resistors reach the bases across the jitter band.
     - Not a fault at this point. The noise estimate prints the RC network
       and cts apart from the base stoppers. At tt the network gives
       -137.5 dBc/Hz at 1 MHz, 0.09% of the DCO's -106.9 dBc/Hz, well
       under a third, so cts is not filtered. The stoppers are the largest
       source (-110.3 dBc/Hz), then the tail (model bench, a development run of the
       code of b5f9fd9).
     - Covered: model bench figures pn_base_dbc, pn_stoppers_dbc and
       pn_base_share_pct.
   * - P1
     - high
     - A 5-bit DAC of 8 uA steps around 256 uA rails at slow.
     - Fixed. The DAC is sized from the corners' needs (0.42 to 1.19 of
       bias_gen's current), 6 bits with steps under 5% of the current. The
       calibrated codes lie 9 or more codes from either end in the model and
       loop benches at every corner (9 at fast, 18 to 21 at tt, 31 to 44 at
       slow), and the dco bench prints the margin.
     - Covered: tail_dac bench rows at every corner and crossing; dco
       bench row dac_margin; logic bench case amp_read_chatter (two
       agreeing reads).
   * - P4
     - high
     - With the DAC frozen in lock, a die calibrated at one temperature end
       can leave the window at the other.
     - Partly fixed. amp_det stays on with the DCO, the DAC steps one code
       when a read in lock is outside the window, the calibration lands in
       the window's middle so the guard is the wider window, and a loss of
       lock with amp_lo low restarts at step 1a. The crossing run that
       calibrates at one end and runs at the other is not made
       (signoff/pending, crossing_calibration).
     - Covered: logic bench cases amp_drift_in_lock and loss_amp_low.
   * - P5
     - medium
     - The search ignored amp_det, so a dead tank whose divider free-runs
       read as a live band, and a trim after the fine set moved the DCO.
     - Fixed. Every count window reads amp_lo and repeats with the DAC one
       code up, at most four times, then sets cal_fail (tank dead); the trim
       comes before the fine set's count; amp_det is on whenever the DCO is;
       the stored band step is held within 25% of the bank's design step.
     - Covered: logic bench cases tank_dies_in_search and trim_at_band,
       band_step_stored; mutant 23.
   * - E15
     - high
     - At slow the band read ten codes above the window set at coarse 32,
       so four trim steps left cold starts in state 12.
     - Fixed. The calibration walk runs again at the band.
     - Covered: model row cold_start_failures, logic case trim_at_band.
