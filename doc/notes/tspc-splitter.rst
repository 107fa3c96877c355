===================================
fb and fbb split with 22 ps of skew
===================================

Cause
=====

In the fb/fbb splitter the pass-gate path lagged the inverter path by 22 ps, and stronger cross-coupling made it 43 ps at slow.

Fix
===

A wider pass gate and first-inverter pull-up with minimum keepers. The rising-edge skew is under 2.5 ps.
