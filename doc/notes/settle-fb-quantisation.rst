==========================================================
Behavioural settling run locks off centre and drifts
==========================================================

Cause
=====

In the settling run of the two-run form the behavioural cml_div2 detects tank
crossings through an adc_bridge, so every fb edge lands on the 5 ps time grid,
and the behavioural divider drove fb and fbb with 20 ps edges. At slow the
transistor detector, fed those fast edges, balanced at +24 to +29 ps, outside
the 20 ps lock window, although the transistor fb edge takes 65 ps from 20% to
80% of vdd there. At fast the error jumped between +2 and +6 ps from cycle to
cycle, 97% of the low-gear decisions were late, and the loop drifted at
-0.07 ps a cycle after 90 cycles.

Fix
===

The behavioural divider's output edge is fitted to the transistor fb edge of
the corner's characterisation (108 ps at slow, 54 ps at fast, 0 to 100%), and
the slow settling run then locks within 9.6 ps. The fast drift is not mended:
it needs a divider model whose edges do not follow the time grid, or a longer
settling run. The lock row at fast stands in signoff/pending.
