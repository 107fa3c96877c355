================================================
Static phase error bench started a cold detector
================================================

Cause
=====

Every bisection run started from the operating point with ref low, where leakage had brought the comparator tail to 1.01 V. In the loop the tail is pulled to ground in each evaluation and recovers only to 0.84 V in the 4 ns before the next edge. The first edge therefore balanced at -3.71 ps at tt, while the third edge of a longer run and the hysteresis bench both balanced at -6.0 ps (schematic).

Fix
===

ref starts high and falls 4 ns before the judged edge, and the divider starts at count 8 so that fb rises with it. The spe bench gives -6.05, -1.75 and -3.74 ps at tt, slow and fast, within 0.35 ps of the offsets of the hysteresis bench (-6.0, -1.43 and -4.0 ps). Each bisection run is 4 ns longer.
