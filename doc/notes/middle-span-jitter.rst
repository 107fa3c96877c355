==================================
Middle-gear span blurred by jitter
==================================

Cause
=====

With 0.5 ps rms reference jitter a change of decision can come one decision
early or late, which moves the phase at either end of a span by up to one
middle-gear step. Over spans of 8 to 16 decisions low gear started 0.34 code
off in the low_gear_start case (fraction 0.25, preset 3 codes high, logic
bench at its nominal tt parameters). Middle gear also ended at its 32-decision
limit before a 24-decision span had closed.

Fix
===

The span is 24 decisions except after a high gear that held a warm-start
preset, where the lock time matters, and middle gear may last 64 decisions.
The short span remains exposed: in 15 model runs of the warm start with 0.5 ps
rms jitter and 0.5 ps hysteresis, one low gear started 0.5 code off.
