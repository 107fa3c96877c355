======================================
Shift test held by the high-gear swing
======================================

Cause
=====

High gear swings the integrator by about 4 codes peak to peak in its limit
cycle (runs of 3 to 4 at ki = 1). A 2-code movement test between single
integrator samples at the start and the end of the window passed or failed
with the place of the samples in the limit cycle, and high gear held for
over 200 cycles in one run of the logic bench. Means of the applied code
over 16-decision blocks did no better, because a block that is not a whole
number of limit cycles is up to 2.4 codes off (model with the nominal tt
parameters, window of 48).

Fix
===

Movement is taken between limit-cycle centres, the mean of the last peak and
trough of the integrator, at the start and at the end of the window.
