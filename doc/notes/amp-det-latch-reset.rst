=============================================
amp_det latch was not reset at slow and cold
=============================================

Cause
=====

The inverters between the StrongARM and the latch ran from vdd so that their outputs would be at vdd levels. Their hv pmos saw only 1.14 V of gate drive at slow_cold, and s2 reached 0.29 V a nanosecond after o2 had fallen, too late to reset the latch in the clock phase. amp_lo stayed high through the whole ramp, and the amp_det bench failed its measure at slow_cold.

Fix
===

The inverters run from vdda, and the latch on vdd is flipped through hv pull-downs whose gates take the vdda swing. Both thresholds are found at every corner and crossing.
