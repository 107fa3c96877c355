==========================================
Fixed base bias let the tail V_BC run away
==========================================

Cause
=====

cts was a fixed 0.82 vdda from a resistor divider, while the V_BE of the pair and the tail rise by about 0.17 V each from hot to cold. At ss, 1.71 V and -40 C the tail's forward V_BC reached +0.45 V at its operating point, and at fast the pair and tail shared too little of the 2A + V_BE sum.

Fix
===

cts is a V_BE multiplier (1.68 V_BE of one npn13G2, fed from vdda through 2.3 kohm and returned through the en switch), so the base line follows the V_BE of the pair and the tail. At the operating point of the core with an ideal 200 uA (schematic), the tail's V_BC is +0.10 V at slow, +0.19 V at tt and +0.22 V at fast. A first cut at 1.78 V_BE put the pair's V_BC at 0.307 V at coarse code 0 at tt and 0.340 V at fast (dco bench run outside sign-off, schematic), so the ratio was lowered and the damping resistor cut from 866 to about 780 ohm (830 ohm after the fine bank took part of the damping). At 1.71 V and -40 C the multiplier runs short of headroom and the tail V_BC is still +0.34 V at its operating point (an operating-point run only, the crossing runs of the bench are not done).
