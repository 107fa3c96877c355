============================================
Phase left a whole step off at a gear change
============================================

Cause
=====

A gear change half a run after a change of decision finds the phase anywhere
within one step of the old gear past the balance point. At the shift that is
up to 6.9 ps, which middle gear (0.86 ps a decision) pulled in for up to 8
decisions. At the end of middle gear it is up to 1.5 ps, which low gear (0.07
ps a decision) takes about 20 cycles to pull in, and the lock judgement then
failed on its share of early decisions. A first attempt opened the middle-gear
sum at the change that the landing itself causes, whose phase is up to 2 ps
past the balance point, and the estimate came out 0.48 code off.

Fix
===

On the edge after the arming change, the code of that one cycle is three times
the estimate less the last two applied codes, with half a proportional step of
the old gear towards the balance point. Middle gear changes on that edge, and
its sums open only from its second decision on.
