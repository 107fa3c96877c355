======================================
Shift test held by the high-gear swing
======================================

Cause
=====

High gear swings the integrator by about 4 codes peak to peak in its limit
cycle (runs of 4 at ki = 1). A 2-code movement test between the integrator at
the start and at the end of the window passed or failed with the place of
those two samples in the limit cycle, and high gear held for over 200 cycles
in one run of the logic bench (model with the nominal tt parameters).

Fix
===

Movement is taken between the mean applied code of the first whole
16-decision block in the window and that of the last one.
