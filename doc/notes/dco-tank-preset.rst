============================================
DCO tank preset stored too much coil current
============================================

Cause
=====

Forcing 0.6 V across the ideal primary inductance in the DC solution stored 164 mA in the coil, and the tank started at a 3.6 V swing.

Fix
===

The preset now puts about 0.8 V / coil_q across the primary, which stores the steady peak coil current, so the tank starts near its final swing.
