==============================================
Logic outputs garbled past 32 bits in the deck
==============================================

Cause
=====

With the tail DAC's code and amp_en added, the cosimulation wrapper's output
vector grew from 32 to 39 bits. Under d_cosim in ngspice the warm start then
put coarse 32 on the bank lines where the boot stimulus wrote 26, while the
same wrapper under Icarus gave 26, so the vector's width and not the logic was
at fault. The check was a short deck with the logic alone (the loop deck's
own logic lines, a 125 MHz ref and a tied tap), run for 200 ns at the commit
that adds the amplitude calibration.

Fix
===

The output vector stays at 32 bits. The DAC code and amp_en stay inside the
wrapper, and the model reads the code across the hierarchy, as it reads the
gear. The input vector, 30 bits with amp_hi and amp_lo, is within the limit,
and the same short deck then gave coarse 26.
