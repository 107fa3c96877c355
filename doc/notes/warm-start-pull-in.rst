================================================
Warm start spent its preset on the phase pull-in
================================================

Cause
=====

High gear integrated the pull-in of the warm start's phase error. From 50 ps
the first run lasts about 8 decisions and moves the integrator 8 codes from a
preset that was within half a code, and high gear unwinds that with a time
constant of kp/ki = 16 decisions. The first 16-decision window took its
movement reference at the first limit-cycle centre, in the middle of the
window, so it passed at decision 17 with the integrator 4.5 codes low. Middle
gear then slewed until cycle 81, and low gear started 0.62 code off and was
not judged locked by cycle 130 (model with the nominal tt parameters, no
reference jitter, 0.5 ps hysteresis).

Fix
===

After a warm start high gear holds the integrator at the preset and pulls the
phase in through the proportional path alone, and the balance and run tests
skip the pull-in run. The shift now comes at cycle 17 to 21 from 20 to 50 ps.
