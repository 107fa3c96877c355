==========================================
Fine bank remembered past codes for 100 ns
==========================================

Cause
=====

The varactor gates are biased through rhigh behind a 2 pF MIM. A code step kicks the gate nodes through the units' gate capacitance, and with 54 kohm the gate bias relaxed over 110 ns. A 16-code step gave +2.9 MHz at once, which then decayed over more than 100 ns. In the first transistor loop run the integrator drifted 0.3 code a cycle in high gear while it chased that memory.

Fix
===

The gate bias resistors are 5.4 kohm, which settles in about 11 ns, within two reference cycles. The tank amplitude drops 2%. Found by a DCO-only step run at tt (160 ns, fine code 183 to 167).

Later
=====

The 11 ns figure covered only the differential path. The common-mode path
still held about 110 ns, which dco-gate-common-mode mends.
