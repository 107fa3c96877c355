==========================
tail_dac did not turn off
==========================

Cause
=====

en broke the sum, but the 0.5 pF filter between the pmos mirror's gate and vdda held the gate where it was, so the output kept sourcing about 3 uA into its pull-down 80 ns after en fell. With a 1 um pull-up the gate still took about 50 ns to rise at slow.

Fix
===

A level shifter drives a 4 um hv pmos that pulls the mirror's gate to vdda when en is low, and the bench reads the off state 180 ns after en falls. The current into the reference diode is under 1 nA at every corner and crossing.
