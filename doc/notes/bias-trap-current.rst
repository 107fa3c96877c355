===========================================
Trap integration showed a false off current
===========================================

Cause
=====

At a 0.5 ns step, trap showed 5 to 6 uA from vdda with the bias generator disabled, where the operating point and gear showed 0.3 nA.

Fix
===

The bias bench uses gear integration.
