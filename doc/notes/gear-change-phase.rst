==============================================
Gear changes at the far end of the limit cycle
==============================================

Cause
=====

The shift to middle gear came at the end of the high-gear window, anywhere in
the limit cycle. The logic sees a change of decision two cycles after the
phase crossed the balance point, so the phase could be 14 ps past it, and a
16-decision mean of the applied code was up to 2 codes off because the phase
moved during those decisions. Middle gear then pulled the phase in by moving
the integrator, and low gear started up to 1.45 codes off the static code
(logic bench, low_gear_start case, model with the nominal tt parameters).

Fix
===

A passing window arms the change, which then waits for a change of decision
and half of the run before it, where the phase is back near the balance
point. The integrator is loaded with the mean of its last peak and trough.

Later
=====

The landing code of gear-change-landing now sets the phase on the change.
