===========================================
Ramp bench moved fb by up to 2.7 ps a cycle
===========================================

Cause
=====

The first form of the hysteresis bench switched the 2 GHz clock between two pulse sources at the turn of the ramp, one with a long and one with a short period. Both kept setting breakpoints within a fraction of a ps of each other, and after the switch fb moved by -2.7 to +1.8 ps from one cycle to the next instead of the intended 0.25 ps (tt, 20 ps max step, schematic).

Fix
===

The clock is a function of time whose delay follows a pwl ramp, so it sets no breakpoints. The max step of 10 ps then sets the accuracy, because the solver keeps to it through every edge. Away from the turn the skew now moves by 0.25 ps a cycle within 0.01 ps, and the measured skews sit within 0.25 ps of a run at a 5 ps max step.
