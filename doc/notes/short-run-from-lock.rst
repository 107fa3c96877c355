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

6. Not done
===========

lock_on_transistors is missed at fast, and the row stands on the pending
list. Why the detector calls the discarded first decision early after the
idle was not found. In both copies of the short deck the early flop left its reset
level (low) on the first decision, 4.3 ns after the ref edge, so it did not
hold a level from the boot. The detector's own output was not saved, and
whether its first decision after an idle resolves late or its balance moves
was not found. At fast the remaining code of drift after the
anchor was not traced to the characterisation deck, the tuning table's
shape or the loop deck. Why the anchored fit held the settling run in
middle gear was not studied.

The bench took 19.9 CPU-minutes at slow and 21.1 at fast (6bf5a92, on a
machine shared with other simulations), over the 16 a corner of the bench
budget. The run from lock adds 24 ns of transistor time to the earlier
start.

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
