================================
Low-gear hold kept the phase off
================================

Cause
=====

Holding the integrator at the start of low gear until the first change of
decision left the phase 1 to 1.5 ps off for the 16 decisions of the hold,
because low gear's proportional step moves the phase only 0.07 ps a decision.
In the 45-run development sweep of middle-gear-mean, 18 runs were not judged
locked by cycle 70 with the hold, against 9 without it.

Fix
===

Low gear takes no hold. The landing code of gear-change-landing places the
phase at the balance point instead.
