====================================================
Detector hysteresis sets a 9 ps low-gear limit cycle
====================================================

Cause
=====

The model bench at tt measured 3.8 ps of hysteresis in bbpd (flips at -1.6 ps
going up and -5.4 ps going down, from its temporary ramp of the detector
alone). In the noiseless low-gear run the loop then swings 8.8 ps
peak-to-peak with a period of about 120 cycles, against the 4 ps limit, and
with 0.5 ps of reference jitter the jitter transfer has no -3 dB point, so no
bandwidth can be given. The same run with the detector stated as free of
hysteresis swings 0.7 ps.

Fix
===

Not made here. The detector's hysteresis must come down to about 0.5 ps.
