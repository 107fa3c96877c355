===============================================
Parasitic oscillation at 50 GHz in the DCO core
===============================================

Cause
=====

The secondary inductance in the base path and the emitter capacitance at the tail oscillated at 50 to 54 GHz. A 75 ohm base stopper held only until the tail devices grew.

Fix
===

The base stoppers are 250 ohm rppd.
