=================================
tail_dac steps fell over mismatch
=================================

Cause
=====

The mirror units were 1 by 1 um hv nmos at 0.8 uA, in moderate inversion. Over twenty mismatch samples at tt, three had a falling step (down to -0.68% of the current), and the largest step reached 6.5%.

Fix
===

The units are 2 by 2 um at the same current density. Over the same twenty samples the smallest step is 0.68% and the largest 5.08% (development run on 835f8ff, signoff sim signoff/pll.toml tail_dac --corner tt --samples 20 -j 2). The nominal figures moved by under 1%.
