==================================================
Minimum-length PMOS set the detector offset spread
==================================================

Cause
=====

The precharge and latch PMOS still conduct while ref rises, and the kit's length mismatch is 1.5% at 0.13 um, so a 5% width change moved the offset by 5 ps.

Fix
===

Precharge 0.15/0.3 um, latch PMOS at 0.26 um, tail 1.2/0.26 um and latch NMOS 1.5/0.2 um.
