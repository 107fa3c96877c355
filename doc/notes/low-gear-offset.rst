==========================================
Low gear starts about one code off its mark
==========================================

Cause
=====

At the shift the integrator is loaded with its mean over the last 16 cycles,
taken while high gear swings the fine code by plus and minus 16 codes across
the unary units. The DCO's mean frequency over those swings is not its static
frequency at the mean code, because of the step mismatch between the binary
LSBs and the unary units and the few nanoseconds that the varactor gate bias
takes to settle after each step. In the transistor loop at tt, low gear
therefore started about one code from the static code that 4.000 GHz needs.
Low gear corrects that at 1/64 code a cycle, so the detector phase error
drifted by about -0.2 ps a cycle for the 46 cycles after the shift and ended
at -12.4 ps. The same run with 2.7 kohm gate bias resistors in the fine bank
drifted faster and ended at -25.7 ps, outside the 20 ps lock limit.

Fix
===

Not made yet. The loop meets its lock row at tt with 5.4 kohm. In the 2.0 us
run of `make loop-long` the error peaked at -16.1 ps at cycle 145 and settled
at +2 to +3 ps, which leaves only 4 ps of margin at the peak. Candidates are a
third gear with a smaller kp before the shift, so that the mean is taken over
smaller swings, and the mean of the applied fine code in place of the
integrator.

Later
=====

The middle gear now loads the mean applied code over whole limit cycles
(middle-gear-mean), and the fine bank settles in about 5 ns
(dco-gate-common-mode). The tt loop run reaches low gear at cycle 39 and
holds -3.3 to -2.8 ps over its last 32 cycles.
