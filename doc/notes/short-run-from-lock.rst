.. ==============================================================================
.. short-run-from-lock.rst    Ten transistor cycles of the two-run form
.. ==============================================================================

==========================================================
Ten transistor cycles from lock passed a wrong settled code
==========================================================

1. Cause
========

At slow and fast the loop bench replaces the whole transistor deck with a
behavioural settling run and ten transistor cycles at the settled codes. The
ten cycles started from the settling run's mean code in high gear with a
30 ps step. High gear moves the phase by about 7 ps a cycle (kp of 16
codes), while a settled code that is off by one code drifts by only about
0.45 ps a cycle, so a code several codes off still showed the right count
and a correction of the right sign. Low gear never ran on transistors at
slow or fast.

2. Fix
======

The ten cycles start in lock. The logic is preset in low gear with the
settling run's integrator and sigma-delta residue at the end of its first
passing window, and the reference is placed 0.5 ps later than the settled
phase. The step is twice the half swing of the low-gear limit cycle (about
0.5 ps peak to peak), so the first decision is the step's, and low gear
pulls it back in about six cycles, so both decisions can appear within the
ten. It is a fortieth of the lock test's 20 ps.

The detector balances on the settling run's smooth fb edges several
picoseconds away from its balance on transistor edges (at slow the settling
run's mean error is 5.45 ps, the hysteresis deck's offset 0.84 ps). A run
that started at the settled error itself lay 5 ps from the transistor
balance, and low gear did not reach it in ten cycles. The settled phase is
therefore carried as its distance from the settling run's mean error over
its passing window and placed about the detector offset of the hysteresis
deck on the loop's edges (detector_offset_ps), and the step is added to
that (short_start_error_ps).

The transistor DCO is still pulling in from its start-up when fb first runs
within 1% of the reference period, near 25 ns. At that edge the fb period
was 3.8 ps short at slow and 7.9 ps short at fast, and by 49 ns 0.1 and
0.6 ps. Ten cycles from 25 ns carried that pull as a drift of up to 5 codes
in their first periods. The run from lock therefore starts on the last fb
edge of its placement run, near 49 ns (short_first_ref_ns). The
phase-step run for model_gap keeps its first edge at the reference period.

The deck saves no logic state, so the settling run's decisions are replayed
through the RTL in Icarus from the same warm start (measure/logic_replay.py).
The replay's fine code and gear must equal the run's at every ref edge, or
the bench stops. The short run's own codes are replayed in the same way from
the preset state, and a short run whose codes differ is not judged locked.

The residue has no register. A warm start loads it with the top five
fraction bits of the preset integrator plus the residue before, and reset
clears it. The boot therefore makes a first warm start from a preset whose
fraction is the difference, stops, writes the real preset and starts again
(benches/warm_start.py, option residue). The RTL is not changed. The first
start lasts one boot tick of 4 ps, and the boot still ends at 230 ps.

The phase-step run for model_gap keeps its high gear and 30 ps step. It
starts at the code on which the run from lock lands, with the same number of
boot writes, so both runs share one placement.

3. Verdict
==========

The verdict is computed by measure/short_run.py from the written trace
(short_phase_error.txt, format in its first line). Its parts are listed in
the table below, each printed as a figure of the loop bench. The bench
prints locked as 1 only when the settling run passes the lock test, every
part below passes and the short run's codes are the RTL's.

.. list-table::
   :header-rows: 1

   * - part
     - figures
     - pass
   * - count
     - short_dco_cycles_min, short_dco_cycles_max
     - exactly 32 tank rises between every pair of fb rises, one fb rise a
       ref period
   * - error
     - short_worst_error_ps
     - every error within 20 ps
   * - decisions
     - short_early_pct
     - both decisions present
   * - gear
     - short_low_gear
     - low gear at every edge
   * - correction
     - short_first_opposes_step, short_correction_code,
       short_correction_right_sign
     - the decision on the stepped phase opposes the step, and the mean
       code set by the first run of such decisions lies on the opposing side
       of the held integrator
   * - drift
     - short_code_offset
     - the error's change a cycle less the behavioural DCO's at the same
       codes, in codes of the characterised fine step, within 0.25 code

The behavioural drift of a period is weighted by the part of the period
after the bank codes' due time, at the code set on its opening edge.

4. First ref edge in the deck
=============================

The RTL discards the first decision after a warm start, and the model
harness and the replay do so as well. In the settling run at slow the first
ref edge acted: the fine code fell from 147 to 131 two nanoseconds after it
(high gear's kp, on early low). A replay with one extra ref pulse before the
first edge matched the run's codes and gears at all 93 edges, and a replay
without it failed at edge 0. A digital deck with the same boot file, logic
lines and bank delays, driven by the run's own ref_pin and early waveforms
and an ideal tap, discarded the first edge, so the cause lies in the full
deck and was not found. The bench replays both starts and keeps the one that
matches. In the run from lock the extra decision moves the integrator by one
ki (1/64 code) before the step's decision acts.

5. Results
==========

The bench was run with ``signoff sim signoff/pll.toml loop --corner slow``
(given ``--out build/signoff/pll.sim.loop.slow`` so that both corners could
run at once) and the same command at fast. Every block was its schematic
except cml_div2 and cml_to_cmos, which were extracted from their layout.
Three trees were run at each corner:

- f5b4c3f, the run from lock at the settled error, first ref edge where fb
  first runs at the reference period (near 25 ns),
- 6bf5a92, the committed bench, started about the detector offset on the
  placement run's last fb edge (near 49 ns),
- e02a1b0, as 6bf5a92 with the behavioural DCO's fit anchored on one more
  characterisation run at the operating codes, later reverted (8e2770b).

The figures at slow are listed in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - f5b4c3f
     - 6bf5a92
     - e02a1b0
   * - settling run passes the lock test at cycle (bound)
     - 92 (108)
     - 92 (108)
     - 107 (108)
   * - short_integrator, short_residue
     - 145.6250, 8
     - 145.6250, 8
     - 145.9688, 28
   * - first error (ps)
     - 5.94
     - 1.33
     - 1.35
   * - first ref edge (ns)
     - 25.22
     - 49.10
     - 49.10
   * - short_dco_cycles_min, short_dco_cycles_max
     - 32, 32
     - 32, 32
     - 32, 32
   * - short_worst_error_ps
     - 5.94
     - 1.33
     - 1.68
   * - short_early_pct
     - 0.0
     - 63.6
     - 9.1
   * - short_first_opposes_step
     - 1
     - 0
     - 0
   * - short_correction_right_sign (short_correction_code)
     - 1 (-0.292)
     - 0
     - 0
   * - short_code_offset
     - -0.519
     - -0.184
     - +0.127
   * - short_start_replayed
     - 1
     - 1
     - 1
   * - locked
     - 0
     - 0
     - 0
   * - model_gap_pct
     - 3.85
     - 3.85
     - 3.85
   * - cpu_minutes
     - 19.40
     - 19.94
     - 19.90

The figures at fast are listed in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - f5b4c3f
     - 6bf5a92
     - e02a1b0
   * - settling run passes the lock test at cycle (bound)
     - 101 (110)
     - 101 (110)
     - never, shift to low gear at 107 (110)
   * - short_integrator, short_residue
     - 131.0312, 0
     - 131.0312, 0
     - 131.9844, 13
   * - first error (ps)
     - 1.47
     - -1.70
     - -2.23
   * - first ref edge (ns)
     - 24.74
     - 48.67
     - 48.67
   * - short_dco_cycles_min, short_dco_cycles_max
     - 31, 32
     - 32, 32
     - 32, 32
   * - short_worst_error_ps
     - -9.55
     - -10.18
     - -6.34
   * - short_early_pct
     - 81.8
     - 100.0
     - 100.0
   * - short_first_opposes_step
     - 1
     - 0
     - 0
   * - short_correction_right_sign (short_correction_code)
     - 1 (-0.531)
     - 0
     - 0
   * - short_code_offset
     - -2.461
     - -2.062
     - -1.150
   * - short_start_replayed
     - 1
     - 1
     - 1
   * - locked
     - 0
     - 0
     - 0
   * - model_gap_pct
     - 38.58
     - 38.58
     - 38.58
   * - cpu_minutes
     - 20.47
     - 21.08
     - 20.89

The runs from 25 ns failed on the DCO's start-up. The drift against the
behavioural DCO was 1.8 and 1.1 codes in the first two periods at slow and
5.4 and 2.7 codes at fast, and at fast the period before the first edge held
31 tank rises. At slow the run began 5.9 ps late on the settled error and
every decision was late.

On the committed bench the slow run passes every part but the first
decision. The count is 32 in every period, the error stays within 1.33 ps,
both decisions appear and the drift lies 0.18 code from the behavioural
DCO's. The decision on the stepped phase, 1.33 ps late, was early, while
the next edges of the same run called 1.31 and 1.34 ps late and turned
early only below 0.84 ps, the hysteresis deck's offset. In the run of
e02a1b0 the first decision was again early at 1.35 ps and the other ten
late at 1.32 to 1.68 ps. Every run started 0.5 ps late of the detector
offset, at either corner, called its first decision early, so the
detector's first decision after the 49 ns without a ref edge leans early by
more than the step. Two copies of the short deck of e02a1b0 at slow, with
the reference 1.0 and 2.5 ps earlier and run by ngspice alone to 57.5 ns,
put the first edge 2.34 and 3.84 ps late (1.5 and 3.0 ps late of the
offset), and both first decisions were early. In the run of f5b4c3f a first
edge 5.94 ps late (5.1 ps late of the offset) was called late. The lean of
the first decision therefore lies between 3.0 and 5.1 ps.

At fast the drift lies 2.06 codes from the behavioural DCO's. The
transistor DCO is faster than the fit at the held code, so fb runs ahead
by about 0.85 ps a cycle and every decision is early. The fit on the outer
runs lay 232 kHz (0.9 code) below a run at the operating codes (coarse 37,
fine 133). Anchored on that run (e02a1b0) the offset fell to 1.15 codes,
but the settling run then stayed in a middle-gear limit cycle (fine 129 to
134, about eight cycles long) until cycle 107 of its bound of 110 and was
not judged locked, and at slow it passed only at cycle 107 of 108. The
anchor was therefore reverted.

The first decision is the one that the warm start discards. Every short
run printed short_first_edge_acts = 0: the RTL replay matched the run's
codes only with the first edge's decision discarded, and the codes of the
slow run confirm it (the fine code first moves at row 3, from 146 to 145,
after the late decision of edge 1). The verdict took early[0] as the
decision on the stepped phase, which the logic never acts on. It now takes
the first decision that the logic acts on, edge 1's when the replay
discards edge 0's, and the trace records which (scalar first_edge_acts).
Judged so, the slow trace of the clean-clone CI run on 4257bf3 passes every
part: its edge-1 decision at 1.31 ps is late, the codes of the run of late
decisions lie 0.375 code below the held integrator, and the drift lies
0.18 code from the behavioural DCO's. That trace and the fast one are test
cases (tests/cases/short_run/transistor_slow.txt and transistor_fast.txt),
and judging the slow one on its discarded decision fails.

6. Frequency at the held code
=============================

At fast the transistor DCO of the run from lock ran about 0.5 MHz (2 codes)
faster than the behavioural DCO at the same codes. Four causes were found
with copies of the bench's decks, run by ngspice alone, and are listed in the
table below. The deck copies are those of e02a1b0 (coarse 37 at fast,
coarse 9 at slow), with the same blocks as the bench.

.. list-table::
   :header-rows: 1

   * - cause
     - size at fast
     - size at slow
   * - the logic's input bridges shorten the loop deck's time steps
     - +0.32 MHz
     - none
   * - the fit on the outer runs misses the operating codes
     - -0.25 MHz
     - -0.06 MHz
   * - the loop deck starts on code 0 with the DCO and bias off
     - -0.07 MHz over the ten cycles (-0.17 at 49 ns)
     - +0.02 MHz over the ten cycles
   * - the characterisation reads from 4 ns
     - +0.003 MHz
     - +0.09 MHz

The adc_bridge on ref, early and tap cuts the analog step at fast, so 13.6%
of the loop deck's steps were shorter than 4.9 ps (rms 4.81 ps), while the
characterisation deck ran every step at the 5 ps limit. The trapezoidal
rule reads an LC tank slow by about (w h)^2/12 of its frequency, 0.13% or
5.3 MHz at 5 ps (an estimate from the rule, not measured), and less at
shorter steps. A characterisation at coarse 37, fine 132 read 3.999965 GHz
from 4 to 12 ns, and 4.000289 GHz with the three bridges added and nothing
else changed. The loop deck held at fine 132 with its reference moved past
the run's end read 4.000300 GHz at 116 ns. At slow the bridges cut no step
and the reading did not move (3.999760 and 3.999758 GHz at coarse 9, fine
147). Which crossing cuts the steps at fast was not found.

The fit takes its offset and bank scale from the runs at fine 64 and 192 of
the operating band, and its table shape lay 0.25 MHz (one code) below a run
at the operating codes at fast, as found before on e02a1b0.

The deck's operating point is found with the logic's outputs low, so the
DCO started on code 0 with its enables off. The enables rose at 0.3 ns and the
codes at 1.4 ns, the tank amplitude fell to 0.45 V and came back over more
than 100 ns with the tail and bias, and at fine 132 the DCO ran 4.000082 GHz
at 40 ns and 4.000272 GHz at 116 ns. With the bank and control lines held at
the warm start's levels for the operating point it ran 4.000257 and
4.000300 GHz. Over the ten cycles the preset moved the drift by 0.29 code
at fast and by 0.08 code the other way at slow (2398dbb against a147538 in
the table below).

At fast a characterisation read from 4 to 8 ns lay 11 kHz from the same run
at 56 ns. At slow the amplitude settles with about 1.2 ns and the reading
from 4 to 10 ns (3.999780 GHz) lay 89 kHz above the settled 3.999691 GHz.

The bench now mends the first, second and fourth at their cause (5bdbfb3,
a147538, 0e7ceb2):

- The runs that the behavioural DCO is fitted to carry the logic's input
  bridges and read from 7 ns (CHAR_SETTLE_FITTED).
- One more such run at the operating codes sets the fit's offset, and the
  outer runs keep setting its bank scale. The fit's miss of the outer form
  is printed as dco_outer_fit_miss_khz.
- The short placement boots in low gear, as the run from lock does. At slow
  the gear written at the boot moved the landed code from 145 (high) to 146
  (low), so the placement's fb edge lay 2.3 ps from the run's and the first
  edge came 3.80 ps late against a placement of 1.48 ps (5bdbfb3). The
  phase-step run starts at the code held before the first edge.

The third was mended in a147538, where the short placement, the run from
lock and the phase-step run held the bank and control lines at the warm
start's levels for the operating point (.ic lines). That preset was taken
out again (0e7ceb2), because at slow the short run's codes then matched
neither replay of its first edge and model_gap rose from 5.50 to 21.26%.

The whole deck at tt only starts from the searched codes, so its runs keep
their plain form and its deck does not change.

The start error of -1.71 ps at fast (CI on 4d61560) is the placement about
the detector offset of section 2 (detector_offset_ps = -2.18 at fast), not
a misplaced edge, and the first error met it within 0.01 ps.

The figures of the bench at both corners are listed in the table below
(command as in section 5, at a147538 and 2398dbb, schematic blocks with
cml_div2 and cml_to_cmos extracted). The fast trace of a147538 is a test
case that passes (tests/cases/short_run/transistor_fast_anchored.txt).

.. list-table::
   :header-rows: 1

   * - figure
     - fast, a147538
     - slow, a147538
     - fast, 2398dbb
     - slow, 2398dbb
   * - settling run passes the lock test at cycle (bound)
     - 108 (109)
     - 89 (109)
     - 108 (109)
     - 89 (109)
   * - settle_shift_cycle
     - 77
     - 58
     - 77
     - 58
   * - short_integrator, short_residue
     - 133.2500, 24
     - 145.5625, 2
     - 133.2500, 24
     - 145.5625, 2
   * - short_start_error_ps, first error (ps)
     - -1.55, -1.55
     - 1.48, 1.49
     - -1.55, -1.55
     - 1.48, 1.48
   * - short_worst_error_ps
     - -2.39
     - 1.49
     - -1.55
     - 1.48
   * - short_early_pct
     - 45.5
     - 54.5
     - 9.1
     - 63.6
   * - short_first_opposes_step
     - 1
     - 0
     - 1
     - 1
   * - short_correction_right_sign (short_correction_code)
     - 1 (-0.250)
     - 0
     - 1 (-0.250)
     - 1 (-0.062)
   * - short_code_offset
     - -0.100
     - -0.175
     - +0.186
     - -0.257
   * - short_start_replayed
     - 1
     - 0
     - 1
     - 1
   * - short_locked
     - 1
     - 0
     - 1
     - 0
   * - model_gap_pct
     - 49.28
     - 21.26
     - 48.65
     - 5.50
   * - cpu_minutes
     - 22.41
     - 21.53
     - 24.67
     - 23.14

The tree 2398dbb is a147538 without the line preset, and the committed bench
(0e7ceb2) runs as 2398dbb. At 5bdbfb3 the short placement still booted in high
gear, and the fast figures equal those of a147538.

On the committed bench the fast run from lock passes every part. The error
stays within 1.55 ps, both decisions appear, the decision on the stepped
phase (edge 1's, late at -1.53 ps) opposes it, and the drift lies 0.186 code
from the behavioural DCO's. The settling run at fast now stays in middle
gear from cycle 34 to 77, a limit cycle over fine 131 to 136 about eight
cycles long, as on e02a1b0, and passes the lock test one cycle before its
bound. At slow every part passes but the drift, which lies 0.257 code from
the behavioural DCO's, beyond the 0.25 of the test.

With the line preset (a147538) the drift lay 0.100 code off at fast and
0.175 at slow, but at slow neither replay of the short run matched its
codes, so the verdict took edge 0's decision, early at 1.49 ps, which does
not oppose the step. Copies of that slow short deck were run by ngspice
alone with the preset removed and with the code lines alone preset. The
first matched the replay with the first edge discarded, and the second
matched neither, so the logic's first edges depend on how the analog half
starts. The first fb rise came at 1.80 ns with the whole preset and at 2.29
and 2.31 ns without it or with the codes alone. A search of the replay over
the boot state matched the run's codes only with the first edge acting and
the integrator one low-gear ki (1/64 code) above the settled one (145.578125
with residue 3 to 11, against 145.5625 and residue 2), so in the deck the
logic took one more early decision than either replay assumes.

The ngspice work of the bench at fast (transient iterations summed over all
runs) rose by about 1.6%, one characterisation run more and the steps that
the bridges cut in the others. At slow the settling run stopped at cycle 89
against 107 on e02a1b0. The CPU figures above come from a machine shared
with other simulations, on which unchanged runs took 10 to 30% longer than
in the earlier table with the same step counts.

7. Not done
===========

lock_on_transistors passes at fast and is missed at slow on the drift
(0.257 code against 0.25). The loop deck's start, which moves the drift by
0.08 code at slow, is not mended, because the line preset that mends it
upsets the logic's first edges. How the start of the analog half reaches
the logic's first edges (through tap or early) was not found, and this also
stands behind the first edge of section 4. The slow characterisation read
from 7 ns still lies about 9 kHz (0.04 code) above the settled frequency.
The CPU figure of 2398dbb was taken while replay searches ran beside it.

Why the detector calls the discarded first decision early after the idle
was not found. In both copies of the short deck the early flop left its reset
level (low) on the first decision, 4.3 ns after the ref edge, so it did not
hold a level from the boot. The detector's own output was not saved, and
whether its first decision after an idle resolves late or its balance moves
was not found. Why the anchored fit holds the settling run in a middle-gear
limit cycle at fast was not studied, and which crossing on the bridges'
inputs cuts the steps at fast was not found.

The bench is over the 16 CPU-minutes a corner of the bench budget. The run
from lock adds 24 ns of transistor time to the earlier start.

The correction test reads codes, so a first run of one or two decisions can
leave the sigma-delta's dither larger than the step's correction (0.17 code
a decision against up to one code of dither). The start about the detector
offset assumes that the hysteresis deck's balance is the loop's at slow and
fast, which was shown only at tt.

Dither in the correction
========================

That weakness showed at slow once the bank lines came from the logic's pins
(development run of the loop bench at slow on 08bc659). The first decision
opposed the step, three late decisions followed, and the codes behind them
were 146, 145 and 146 about a held integrator of 145.656, so their mean
read +0.010 code and the verdict failed the correction's sign. The RTL
replay, which matches the run's codes at every edge, shows the integrator
falling by 1/64 code a decision over the same rows. The bench now writes the
replay's integrator behind each row's code into the trace, and the verdict
reads the correction from it where it is kept. Judged so, the slow run
passes with -0.016 code. The traces written before (the test cases from CI
runs) have no such column and are still judged on their codes. The test
case dithered_slow holds the slow trace with its integrator.

With the Calibrated DCO
=======================

With tail_dac, amp_det and no damping resistor the ten transistor cycles fail
again at slow: the transistor DCO runs 0.293 code below the behavioural DCO
fitted to the same deck's runs (limit 0.25), every decision is early and the
correction is zero (development run of signoff sim on 6d4bf4d, schematic).
Clocking ref in the characterisation runs, as in the loop deck, left the
figure unchanged. The tank's frequency falls about 80 kHz for each mV of
amplitude at slow (4.009 GHz at 0.387 V against 4.000 GHz at 0.273 V while one
characterisation run settles), so a fraction of a mV of amplitude between the
fitted runs and the loop deck is enough. At fast the drift is +0.079 code, but
the first decision does not oppose the 0.5 ps step (development run on
61f0a34). Not yet fixed (signoff/pending, pll:spec:lock_on_transistors).
