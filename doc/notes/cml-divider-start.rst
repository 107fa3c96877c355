=====================================
Divider stayed balanced in simulation
=====================================

Cause
=====

The symmetric divider sat at its balanced operating point and its differential output stayed near 1e-14 V.

Fix
===

The benches preset divp and divn with .ic, as any symmetric latch pair needs in a noiseless simulator.
