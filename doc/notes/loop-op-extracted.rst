==============================================
Loop deck found no operating point on layout
==============================================

Cause
=====

With both drawn blocks taken from their layout in signoff/pll.toml, the first characterisation run of the loop bench at tt (coarse 32, fine 128) stopped at its operating point: gmin stepping, source stepping and the transient operating point all failed, with every node at nan and ngspice naming the bias_gen npn. The same deck converged with both blocks as schematics, and with the drawn divider and the schematic converter. It failed with the extracted converter even when the extracted capacitors were left out, and converged with the schematic converter carrying the extracted capacitors, so the devices of the drawn converter (its split fingers and junction areas) are what moved the solver, not the wiring. Neither 100 gmin and source steps (gminsteps, srcsteps) nor 1000 iterations (itl1, itl6) helped.

Fix
===

The [spice] options of signoff/pll.toml add rshunt=1e10, a 10 Gohm resistor from every node to ground. With 1e12 the tt and slow operating points converged but fast did not, and 1e13 failed at fast too, while 1e10 and 1e9 converged at all three corners (the loop bench's first characterisation deck, run alone). At 1.8 V the shunt draws at most 0.2 nA, about 20 uV across the largest resistor of the IP (85 kohm of rhigh in dco_coarse) and 0.8 mV on 1 fF of a dynamic node over a 4 ns phase. The option applies to every bench of pll.toml.
