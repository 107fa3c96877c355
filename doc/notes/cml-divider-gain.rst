==========================
CML divider did not divide
==========================

Cause
=====

The first latches had 10 um pairs, 295 ohm loads and a 0.78 V clock common mode. The tail node sat at 0.16 V, the pairs ran at gm/ID near 5 and the latch loop gain was under one. At slow and 3.4 GHz the holding latch also lost its swing.

Fix
===

20 um pairs, 400 ohm loads, the clock common mode at 0.72 vdd and tails of 16 unit devices from a 4/0.26 um diode.
