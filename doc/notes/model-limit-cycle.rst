====================================================
Detector hysteresis set a 9 ps low-gear limit cycle
====================================================

Cause
=====

With the NAND latch behind the StrongARM, the model bench measured 3.8, 5.6
and 2.9 ps of detector hysteresis at tt, slow and fast from its ramp of the
detector alone. The noiseless low-gear run then swung 8.8, 17.7 and 5.7 ps
peak-to-peak with a period of about 120 cycles, against the 4 ps limit, and
with 0.5 ps of reference jitter the jitter transfer was no lowpass, so no
bandwidth could be given (model bench runs on a clean copy at commit
ddb44eb, parameters from the schematic).

Fix
===

The detector's latch became a NOR latch behind inverters. At commit a65fbf2
the model bench reads no hysteresis and a limit cycle of 1.6, 0.6 and
1.0 ps at tt, slow and fast.
