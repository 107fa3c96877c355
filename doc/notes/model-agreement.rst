===============================================
Model and transistor loop part after a reversal
===============================================

Cause
=====

The loop bench compares the model's response to a 30 to 50 ps phase step in
high gear with the transistor loop's over 16 cycles (10 at slow and fast),
and model_agreement is the largest gap over the first error, at most 20%.
The model took several figures as stated values: a logic delay of 100 ps, a
detector offset from a ramp of bbpd with fb and fbb from sources, the fine
step averaged over codes 64 to 192, and a fine bank that follows its code at
once. In high gear the fine code swings by 16 to 32 codes, and the response
reverses each time the detector's decision changes sign. A decision taken
within a picosecond of the detector offset can flip one cycle apart in the
two loops, and from then on the traces part by one whole swing, 28 to 53% of
the step.

Attempts
========

Attempts 2 and 3 are the loop bench's model_gap as it now stands, run again
on the transistor traces of development runs of the loop bench at tt, slow
and fast on the working tree of 507d8d6 (schematic blocks, with cml_div2 and
cml_to_cmos extracted), so that every attempt meets the same transistor
response. The same code with the stated figures gives the runs' own
model_agreement within 0.01%. Development runs of the whole loop bench with
the new model_gap gave 3.25% at slow and 38.96% at fast, and it has not been
run whole at tt. The table lists model_agreement in percent.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model change
     - tt
     - slow
     - fast
   * - none
     - stated figures, as the runs printed them
     - 25.25
     - 6.07
     - 39.96
   * - 1
     - logic delay of 100 ps to 1 ns, against the CI run on 0bb22ff
     - 25.2 to 23.8
     -
     -
   * - 2
     - logic delay is the kit flop's clock-to-Q, detector offset and
       hysteresis from the hysteresis bench deck with fb and fbb from
       tspc_div16
     - 25.08
     - 5.62
     - 39.84
   * - 3
     - as 2, with the local fine step, the bank's dead time and its gate
       settling from a step run at the operating code
     - 24.25
     - 3.24
     - 38.96

The step run of attempt 3 steps the fine code from 8 below the operating
code to 8 above, with the converter and the kit drivers on the bank, beside
a run that holds the first code, so the tank's own settling from its preset
cancels. The lag of each tank rise behind an instant step is fitted as a dead
time plus one exponential. It gives the figures in the table below, where the
dead time is added to the kit flop's clock-to-Q (189.8, 259.3 and 138.8 ps).
The settling part is small, and its time constant is poorly fixed by the
12 ns run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Local step (kHz)
     - Mean step, codes 64 to 192 (kHz)
     - Dead time (ps)
     - Settling share
     - Time constant (ns)
   * - tt
     - 223.3
     - 224.0
     - 167
     - 0.028
     - 3.1
   * - slow
     - 202.4
     - 205.4
     - 253
     - 0.030
     - 2.9
   * - fast
     - 244.0
     - 244.9
     - 122
     - 0.015
     - 15.0

The hysteresis deck puts the offset at -6.01, -1.49 and -3.97 ps, where the
ramp on sources gave -2.52, 0.20 and -1.05 ps.

At tt and fast the model follows the slew within 4% (-6.27 against -6.49 ps
a cycle at tt) and crosses zero in the same cycle, but the transistors run
ahead of it at the first reversal. At tt they fall 1.1 ps in the first cycle
at fine 122, where the model falls 0.1 ps, and they take up the 32-code
reversal at cycle 11 about 0.9 ns later than the model, which has 0.36 ns of
logic delay and dead time. At cycle 12 the model reads -1.2 ps and
decides late, where the transistors read -4.8 ps and decide early. Their
decisions over the run put their balance point between -4.8 and -2.9 ps,
while the deck gives -6.0 ps, so the model would decide late there even at
the transistors' error. The model reverses one cycle before the
transistors, and the traces part by 12.1 ps at cycle 15. At fast
the same happens at cycle 8 (-0.85 ps in the model, -3.88 ps in the
transistors, offset -3.97 ps), and the traces part by 11.7 ps at cycle 10.
The 16-code step run shows neither the first-cycle fall nor the late
reversal, so they come from a part of the transistor loop that it leaves out
or from the larger step.

Fix
===

Not found. model_agreement is met at slow and missed at tt and fast, and
stays on the pending list with these figures. The model bench now takes the
logic delay, the local step, the dead time, the settling and the detector
offset from its own runs at the corner, and its low-gear limit cycle comes
from a noiseless run (0.87 ps at tt, development run of the model bench).
The next step is to find what moves the transistor loop's fb edge in the
first cycle and at a reversal: the fb edge's own delay through cml_div2,
cml_to_cmos and tspc_div16 as the tank amplitude follows the code, and the
bank lines' common mode at the start of the run.

Logic delay at the SDC's budget
===============================

The loop deck and the model now take the logic delay from the SDC's budget
for the bank lines (1.6 ns at tt, 2.0 ns at slow, 1.2 ns at fast) in place of
one flop's clock-to-Q, with the lean logic. In the CI run on e511f09 the gap
is 25.05% at tt, 3.96% at slow and 30.21% at fast. At tt the model slews
-6.23 ps a cycle against the transistors' -6.29 and crosses zero at cycle 9
against their 8. The waves around the first reversal were not read in this
run. It is not counted as an attempt on the row, because the model and the
deck took the new delay together, and the row's miss stands with the three
attempts above.

Detector offset on the loop's edges
===================================

The hysteresis deck now times fb at the fb-fbb crossing and drives ref
through the loop's driver and loads (doc/notes/detector-edges.rst), so the
model takes -3.04 ps at tt where it took -6.01 ps. A development run of the
loop bench at tt (``signoff sim signoff/pll.toml loop --corner tt`` on
f63c1fe, schematic blocks with cml_div2 and cml_to_cmos extracted) locked at
a mean of -2.96 ps, 0.08 ps from the offset, and the model's shift came at
cycle 47 against the run's 52. model_gap stayed at 25.05%, because the model
still reads -2.46 ps at cycle 12, above the new offset, where the
transistors read -5.69 ps. The two errors are listed in the table below.

.. list-table::
   :header-rows: 1

   * - cycle
     - 0
     - 1
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
   * - model (ps)
     - 50.01
     - 49.95
     - 1.13
     - -6.08
     - -13.28
     - -9.52
     - -2.46
     - 4.63
   * - transistors (ps)
     - 50.01
     - 48.72
     - -0.30
     - -7.55
     - -14.81
     - -12.71
     - -5.69
     - 1.41

Attempt 4 read the bank lines and the tank in the waves of that run
(loop.raw, cycles 0 to 19). The fine lines switch 1.689 ns after the ref
edge at the pin at both reversals, 89 ps after the SDC's budget (the
cosimulation step, the bridge and the kit driver). The tank's frequency,
taken from each period of tankp minus tankn, reaches its new value within
about 0.5 ns of the line edge. The part of a period at the new frequency
that the tank's 32 periods show puts the effective switch at 2.17 ns after
the ref edge, where the model acts at 1.77 ns. That accounts for 0.7 ps of
the 3.2 ps gap at cycle 12. The delay from the last tank rise to the fb
edge falls by 1.1 ps when the code steps from 106 to 138 and rises by the
same when it steps back, which the model's fixed divider delay leaves out.
It also falls by 2.8 ps over the first eight cycles while the tank's
differential amplitude grows from 0.576 to 0.615 V, because the deck's tank
preset starts below the settled amplitude. That is the 1.3 ps fall of the
first cycle. Together these make the 3.2 ps by which the transistors lead at
cycle 12, where the one flipped decision opens the 25% gap.

Attempt 5 repeated the step run with a 32-code step about fine 122, from
106 to 138 as at the reversals (``blocks.measure_fine_step`` with
STEP_CODES set to 32 in a scratch copy, same corner and run files). It gave
a local step of 223.3 kHz, a dead time of 174 ps and a settling share of
0.024 with a 3.97 ns time constant, against 223.3 kHz, 167 ps, 0.028 and
3.12 ns for the 16-code step. The model run with these figures against the
same transistor trace gave 25.03%. The step run therefore does not show the
late switch that the loop's waves show.

The model was also run against that trace with a bank delay of 2.6 ns in
place of 1.77 ns, to see how narrow the margin is. It then decides early at
cycle 12 (-3.2 ps) and the gap is 4.98%. That delay is not measured and was
not adopted.

The row stays missed at tt. A model whose divider delay follows the tank's
period and amplitude, and a deck whose tank preset starts at the settled
amplitude, are the next steps. The waves at slow and fast were not read.

Attempt 6 took the kit buffer out of the bank lines (doc/notes/loop-runtime.rst,
section Bank drivers and logic pins). The deck had put the buffer's own
delay, about 110 ps at tt, after the SDC's budget, which is the arrival at
the logic's pin, and the step run that sets the model's dead time carried
the same buffer, so the model and the deck both moved. The lines now come
from the logic's pin through the buffer's drive resistance. The row was met
at every corner in development runs of the loop bench: 4.99% at tt
(1ef5938), 6.38% at slow and 11.46% at fast (08bc659), with the model's and
the transistors' slews of -6.30 and -6.26 ps a cycle at tt and zero
crossings at cycles 9 and 8. The transistors still read -5.60 ps at cycle
12 and decide early. The model's own error at that cycle was not printed,
so whether the row's margin is still one decision, as attempt 5 showed
with a longer bank delay, was not checked.
