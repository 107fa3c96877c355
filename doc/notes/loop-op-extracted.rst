==============================================
Loop deck found no operating point on layout
==============================================

Cause
=====

With both drawn blocks taken from their layout in signoff/pll.toml, the first characterisation run of the loop bench at tt (coarse 32, fine 128) stopped at its operating point: gmin stepping, source stepping and the transient operating point all failed, with every node at nan and ngspice naming the bias_gen npn. The same deck converged with both blocks as schematics, and with the drawn divider and the schematic converter. It failed with the extracted converter even when the extracted capacitors were left out, and converged with the schematic converter carrying the extracted capacitors, so the devices of the drawn converter (its split fingers and junction areas) are what moved the solver, not the wiring. Neither 100 gmin and source steps (gminsteps, srcsteps) nor 1000 iterations (itl1, itl6) helped.

Fix
===

The [spice] options of signoff/pll.toml add rshunt=1e12, a 1 Tohm resistor from every node to ground, which draws about 2 pA a node. With it the loop bench's operating point converges on the drawn blocks at tt. The option applies to every bench of pll.toml.
