=================================================
Second transient in one deck stops at its start
=================================================

Cause
=====

The loop bench takes the bias and DCO core operating point from the first
step of a 2 ps transient, because a plain op does not converge on the
cross-coupled pair. The characterisation transient that followed in the same
ngspice session stopped at 1.3 ps with "Timestep too small" in the pair. The
kit's OSDI devices keep charge states from the first transient.

Fix
===

A reset between the two transients clears those states. The same cause is
behind the dco bench's one run per code.
