=================================================
Fine-bank varactors passed through weak inversion
=================================================

Cause
=====

With the varactor gates biased at vdd/2 the tank swing took the on units into weak inversion each cycle. The channel resistance cut the amplitude by 32%, and fine code 255 raised the frequency at coarse codes 47 to 57.

Fix
===

The gates rest at 2/3 vdd, so an on unit stays in strong inversion.
