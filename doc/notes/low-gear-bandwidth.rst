================================================
Low-gear bandwidth exceeds the linearised figure
================================================

Cause
=====

The design value of 2.0 MHz counts the proportional path alone. With ki at
1/64 the integral path reaches unity gain near the same frequency, so the
loop is of second order with a damping near 0.5, and its jitter transfer
peaks near 2.5 MHz before it falls through -3 dB. A linear model of the
low-gear gains, the one-cycle latency and a 221 kHz fine step gives 4.1 MHz
with a peak of 1.45 at 0.5 ps of detector jitter. The model bench at commit
a65fbf2 reads 3.2, 4.0 and 4.6 MHz at tt, slow and fast, with peaks of 1.4
to 2.0 in its tone transfer.

Fix
===

None is needed for the 12.5 MHz limit. In model runs with an earlier tt
table and a detector stated as free of hysteresis, a ki of 1/256 in low gear
cut the peak to about 1.2 and left the bandwidth near 5 MHz.
