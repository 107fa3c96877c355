============================
amp_det decides late at slow
============================

Cause
=====

The comparators' tail is starved so that d1 and d2 fall slowly, and the clock reaches them through a level shifter that takes about 1.1 ns at slow. A first draft of the decision row, half the 8 ns period, was missed at slow (5.91 ns from the clk edge to amp_lo at mid-rail) and slow_cold (4.48 ns). A wider tail (1.5 um) cut the time but raised amp_lo at slow by 14 mV, to 0.272 V, outside its row, so it was not kept.

Fix
===

The cross-coupled pair of the StrongARM is twice as wide, which brought slow to 5.39 ns and ss_bcs, the slowest crossing, to 5.93 ns. The committed row amp_det_decision allows 6.5 ns, which leaves 1.5 ns before the logic samples at the next edge for the route and the setup of its flop. The draft's 4 ns was never committed. The time grows for inputs closer to a threshold than the bench's ramp step, and a decision that is not complete when clk falls leaves the latch at its last value; the sequencer's two agreeing reads cover that case.
