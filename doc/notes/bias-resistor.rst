==========================================
Bias generator gave 1.75 times its current
==========================================

Cause
=====

The beta multiplier's NMOS run in moderate inversion, where the gate-source difference is larger than n Ut ln K, so an rppd of 13 um gave 17.7 uA in the core.

Fix
===

The resistor is 19.5 um long, for 10 uA in the core.
