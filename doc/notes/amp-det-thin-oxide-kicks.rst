==========================================
amp_det thin-oxide devices past 1.32 V
==========================================

Cause
=====

The comparators and the level shifters swing 1.8 V on vdda, and that swing reached small nodes of the vdd logic through gate-drain and gate-source capacitance. The amp_det bench printed, in turn, 1.51 V across the pmos stack of a NAND latch at tt (its inner node kicked below vss), 1.37 V across a NOR latch's inner node at fast, 1.34 V from enb pulled 75 mV below vss by the falling outputs, and 1.44 V at tt across the clock gate on vdd, whose inner node en's fall kicked 0.24 V below vss.

Fix
===

The latch is a pair of cross-coupled inverters with no stacked inner node, set and reset through hv pull-downs, and q and qb carry 18 fF. enb has a stronger inverter and 6 fF, the output gate's enb pmos sits at vdd, and the clock is gated by enh on vdda after the level shifter. The largest stress is now 1.294 V at fast and 1.231 V at tt.
