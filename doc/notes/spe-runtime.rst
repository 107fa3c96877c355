============================================
Static phase error bench over its CPU budget
============================================

Cause
=====

Starting each bisection step from the divider's own reset put the first fb edge 7.3 ns into the run, about 100 s a sample.

Fix
===

Each run starts at count 0 with the reset released, set by .ic on the divider's state nodes, so fb rises after 0.9 ns. A sample takes 24 to 43 s.
