===================================
amp_det bench stopped on a clk edge
===================================

Cause
=====

With trap, the tt run stopped at the clk edge at 132 ns with a timestep too small in the vdd meter's branch, first with a NOR latch whose inner nodes had almost no capacitance and again after the latch was changed. On the first version, 1 fF on those nodes or the run without the configuration's 10 Gohm shunt went through. On the later one, the run without the shunt stopped too, while a 10 mOhm meter in place of the 0 V source, a 19 ps step or 100 ps clock edges went through. The failure is numerical and marginal.

Fix
===

The latch and gate nodes carry their wiring capacitance (cparasitic) or a real capacitor, and the bench drives clk with 100 ps edges. Gear also ran, but was not kept, because the same trap settings serve the other benches. A stopped run voids the bench, so a return of the fault cannot pass unseen.
