=============================================
Whole transistor loop far over its CPU budget
=============================================

Cause
=====

Each PSP103 evaluation costs about 10 us and ngspice takes about 3.5 Newton iterations a step, so the whole deck runs at about 4.3 CPU-s a simulated ns at a 5 ps step. A 10 ps step took more iterations a step and saved nothing, and looser tolerances saved 12%.

The run length was a constant that suited the bench's own start: 84 cycles past the first acting edge for the whole deck and 90 for the settling run. The bench's start shifts to low gear near cycle 35 at tt, so the run went on about 18 cycles past the first window that passes the lock test. A start with a larger phase error, or with the fine code a few MHz off, shifts later than the constant allows (Design Review of the Architecture, section 5, finding E5).

Fix
===

Every loop run is bounded by the model. The model first runs the same warm start for 256 cycles, and its first cycle in low gear (s) bounds the run at s + 32 + 24 cycles. The margin of 24 cycles covers the model's error in the shift and the settling of low gear after it. Every window of 32 cycles up to the bound is judged by measure/lock.py, and every figure of the run (errors, slope, decisions, fine span, power, the codes for the short run) is read over the first window that passes. A run that reaches its bound unlocked prints locked = 0 with the figures of its last window. LOOP_CYCLES=n keeps a fixed run of n cycles past the first, judged on its last window only (make loop-long).

The settling run at slow and fast is one ngspice process in pipe mode (ngspice -p), paused at breakpoints and resumed from Python by measure/segments.py, and it stops at the first window that passes. Its stops are listed in the table below.

.. list-table::
   :header-rows: 1

   * - loop state after a segment
     - next stop
   * - no segment yet
     - cycle s (at least 31)
   * - high gear
     - 4 cycles later
   * - low gear since cycle k
     - cycle k + 31, or the next cycle once past it
   * - any
     - at most the bound

The whole deck at tt runs to its bound in one batch transient and is judged afterwards. In a development run at tt (schematic) its pipe-mode process ended without a message on the first resume, after a clean pause at cycle 35, and the bench failed as it must. That cause was not found, so the whole run gains nothing in CPU from this fix, and its bound (91 cycles at tt against the former 85) costs about 7% more. A crash, a failed step, a missing mark in the output, a truncated raw file or a run with fewer cycles than asked for stops the bench with a non-zero exit.

Every ngspice log of the loop bench ends with its accepted and rejected time points, its transient iterations and its analysis time (rusage), so that CPU can be read from the logs.

Pause message
=============

In the loop decks (and in the detector's ramp deck) the first breakpoint of a run ends with "doAnalyses: Too many iterations without convergence" in place of "pause requested", while later ones print "pause requested". That message is taken as a pause only on the line right after the breakpoint's own "condition met" line. In a development run of the settling deck at fast (schematic), 21 cycles resumed at six breakpoints gave the same fine codes and phase errors within 1e-20 s of one transient of the same deck, with 15 more time points and 0.6% more analysis time.

Results
=======

The settling runs are listed in the table below. They are development runs of signoff sim on the schematic (extracted divider and converter), one corner each.

.. list-table::
   :header-rows: 1

   * - corner
     - model shift
     - shift
     - first locked window ends
     - cycles run, before and after
     - settling run analysis time
   * - slow
     - 39
     - 46
     - 77
     - 91, 78
     - 201 s
   * - fast
     - 39
     - 49
     - 80
     - 91, 81
     - 228 s

At slow and fast the model shifts 7 and 10 cycles before the settling run, which uses the margin. At fast the whole bench took 28.25 CPU-minutes before the change and 28.74 after it (two development runs on the same tree), because the settling run is a small share of the bench and the model run that sets the bound adds its own time. The short transistor run from lock keeps its 10 cycles.

Bank drivers and logic pins
===========================

The transistor decks of the loop and model benches drove every bank and
control line through a kit buf_1 and loaded tap with two kit flops and an
inverter. That was 28 buffers, two flops and an inverter, about 200 PSP
devices that mostly sit still, next to about 440 in pll_analog, and
ngspice evaluates each device at every iteration whether its inputs moved
or not. A 56 ns copy of the tt placement deck took 128.2 s as it was, 102.2
s with the buffers replaced and 84.3 s with the tap flops replaced too, and
the fb edges of the last two agreed within 0.01 ps.

The buffer also stood in the wrong place. The SDC's bank-code budget is the
arrival at the logic's output pin, and the flow's timing of that arrival
already holds the logic's own output buffer, so the deck's buf_1 added its
delay (about 110 ps at tt into the line's load) after the budget. Each line
now comes from the logic's pin at the budget through the buffer's drive
resistance, the slope of the kit buf_1's Liberty delay over load (2.51,
4.04 and 1.64 kohm at tt, slow and fast), and tap is loaded by the
counter's flop clock and inverter input from the same Liberty (5.7 fF at
tt). The early flop stays a kit cell, because the detector benches load
early and the clock-tree root as the loop does. The step run's dead time at
the operating code fell from 171.9 to 119.2 ps in the model bench at tt
(development run on 1ef5938).

In a development run of the loop bench at tt on 1ef5938 (schematic blocks
with cml_div2 and cml_to_cmos extracted, with other benches sharing the
machine) the bench took 26.30 CPU-minutes against 33.82 in the clean-clone
CI run on 8170873. The run locked at cycle 88 of a bound of 101, shifted at
cycle 57 against the model's 45, and its locked mean of -3.00 ps lay 0.03
ps from the detector's offset. The model bench took 5.09 CPU-minutes against
5.75.
