=====================================================
Secondary winding resonated with the base capacitance
=====================================================

Cause
=====

With 1.0 nH a side the secondary resonated with the npn13G2 base capacitance near the carrier. The base swing equalled the tank swing and the forward V_BC reached 0.41 V.

Fix
===

The secondary was reduced to 0.6 nH a side, which gives a 0.15 V base swing for a 0.35 V tank swing.
