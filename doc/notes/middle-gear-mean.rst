=======================================================
Limit-cycle centre off by the middle-gear run imbalance
=======================================================

Cause
=====

With middle gear shortened to 8 to 32 decisions, the mean of the last peak
and trough of the integrator left low gear 0.56 code off (static code 116.5,
preset 117, 20 ps start). The centre differs from the static code by kp times
the imbalance of the runs over the cycle (0.29 code for runs of 3 and 4), and
by the part of the phase pull-in that the integrator has not yet unwound.

Fix
===

Middle gear loads the mean applied code between two changes of decision of the
same kind, over at least 8 decisions. Its error is at most one phase step over
the span (2/N code), and it does not depend on where the integrator stands.
In a development sweep of 45 model runs (hysteresis 0, 0.5 and 1 ps, preset 0
to 0.5 code off, 20 to 50 ps, nominal tt parameters without reference jitter)
low gear started within 0.19 code.
