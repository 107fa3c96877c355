=============================
V_BE/R loop rang after enable
=============================

Cause
=====

With 0.34 pF at qc and no emitter degeneration, the loop oscillated at about 25 MHz and ibias_dco averaged 180 uA with 64 uA peak to peak. With degeneration it settled, but still overshot by 48% at fast after en.

Fix
===

10 kohm of emitter degeneration on xq1 and 0.94 pF at qc. The overshoot is under 8% at every corner, and the bench rows bias_overshoot and bias_ripple hold it.
