==============================================
Loop deck found no operating point on layout
==============================================

Cause
=====

With both drawn blocks taken from their layout in signoff/pll.toml, the first characterisation run of the loop bench at tt (coarse 32, fine 128) stopped at its operating point: gmin stepping, source stepping and the transient operating point all failed, with every node at nan and ngspice naming the bias_gen npn. The same deck converged with both blocks as schematics, and with the drawn divider and the schematic converter. It failed with the extracted converter even when the extracted capacitors were left out, and converged with the schematic converter carrying the extracted capacitors, so the devices of the drawn converter (its split fingers and junction areas) are what moved the solver, not the wiring. Neither 100 gmin and source steps (gminsteps, srcsteps) nor 1000 iterations (itl1, itl6) helped.

Fix
===

The [spice] options of signoff/pll.toml add rshunt=1e10, a 10 Gohm resistor from every node to ground. With 1e12 the tt and slow operating points converged but fast did not, and 1e13 failed at fast too, while 1e10 and 1e9 converged at all three corners (the loop bench's first characterisation deck, run alone). At 1.8 V the shunt draws at most 0.2 nA, about 20 uV across the largest resistor of the IP (85 kohm of rhigh in dco_coarse) and 0.8 mV on 1 fF of a dynamic node over a 4 ns phase. The option applies to every bench of pll.toml.

Second failure, at slow
=======================

The clean-clone CI run on commit 458e0a8 stopped the loop bench at slow in the same way, on its first characterisation (coarse 32, fine 128), with the 10 Gohm shunt in place. The same deck run alone gave the results below, each the transient's operating point of that deck (scratch runs, not kept).

- rshunt 1e9 and 1e10 failed; 1e11 and 1e12 converged. At tt, 1e10 converged and no shunt failed; at fast both converged. The outcome turns on small changes and has no trend.
- Every run, converged or not, first prints the kit npn's "The temperature limiting function received NaN" (doc/notes/dco-npn-nan.rst): the first Newton pass from zero meets NaN, and whether gmin stepping then recovers decides the run. ngspice then names bias_gen's xq1, the first npn of the netlist, with every node at NaN.
- bias_gen alone with its consumers' input devices takes the same NaN pass and recovers; seeded with .nodeset from its own solution it converges with no NaN.
- The operating point is unique: .nodeset pushing the divider or the converter's keepers to either state returned the same balanced point, divp = divn and cp = cn. At DC the divider's clock inputs are balanced through their coupling capacitors, so the converter's inverters sit at their switching points, where the deck is badly conditioned. With the converter replaced by its behavioural model the NaN was not printed.
- Without a shunt the deck did not converge at tt or slow even with .nodeset on all 417 nodes at its own solution (taken from the shunted run), so the shunt stays.

Fix
---

The loop bench solves bias_gen alone at the corner first (benches/loop.py, bias_seed) and starts the first characterisation with .nodeset on bias_gen's nodes. With the shunt, that deck then converged at tt, slow and fast. Every later characterisation starts from .nodeset on every node of the first one's operating point, which differs only in the bank nodes of the changed code bits. On coarse 36 at the three corners that converged with no NaN at tt and fast, and at slow after a NaN and gmin stepping. Without it, slow failed on coarse 36 in a development run with only the bias seed. The loop decks start, as before, from .ic on the bias and DCO core nodes of that operating point. The seeds only start the search; the solution is the deck's own.

Not done: the converter's balanced DC point is a property of the AC-coupled divider input and is not changed in the circuit, and no run was made of the loop bench at the crossing corners.
