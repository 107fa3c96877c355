=============================================
Loop deck operating point fails on tap flops
=============================================

Cause
=====

The first loop deck with the logic's input loads tied each tap flop's D input
to its own Q, a latch loop with no preferred state. The DC solve of the whole
analog half then failed (gmin and source stepping both gave up, and the
transient's initial point stopped in an npn13G2 of the DCO core or bias_gen).
Removing the early flop or the tap flops let it converge, which showed that
the solve was marginal rather than the circuit wrong.

Fix
===

The tap flops toggle (D from Q_N), as the first stage of a counter does, and
the characterisation deck converges at every corner.
