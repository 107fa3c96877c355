========================================
A 32-cycle gear window shifted too early
========================================

Cause
=====

With the high-gear test window at 32 cycles the shift came at cycle 31, while the integrator was still unwinding the pull-in, which had pushed it about 8 codes. The 16-cycle mean loaded 2.4 codes low and low gear swung to -77 ps in the behavioural loop.

Fix
===

The loop deck sets the window to 48 cycles. A window of 48 or more stayed within 20 ps for every lock code from 125.5 to 130.5 in the behavioural loop.
