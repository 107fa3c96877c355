======================================
amp_det comparator held its last state
======================================

Cause
=====

The set-reset latch took o1 and o2 of the StrongARM straight onto its gates. The gate on the side of the stored state had its channel on and the other's source floating, so the two nodes carried different loads, and the lighter one always fell first. With ideal inputs at tt the comparator gave the same decision for every difference from -10 to +10 mV.

Fix
===

Equal hv inverters on o1 and o2 now drive the latch, so both nodes see the same load in either state. With ideal inputs the comparator resolves 1 mV at tt, slow and fast at input common modes of 1.0 to 1.3 V (development runs on the schematic).
