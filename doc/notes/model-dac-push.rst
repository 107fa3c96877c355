===========================================
Model's DAC push put the fast DCO off its code
===========================================

Cause
=====

The model bench took the DCO's frequency push for one tail_dac code from two
16 ns amplitude runs two codes apart, read over 2 ns. At fast that gave +26
kHz a code, which is below what those runs resolve, and the plant applies the
push from code 32 to the calibrated code 9: 600 kHz, about 2.4 fine codes.
The noiseless low-gear run then did not settle (84 ps of limit cycle) and the
decision jitter's fixed point ran away (model bench, development run on
280c34d at fast, schematic).

Fix
===

The push is stated from the dco bench's dac_push_khz at tt (-1.6 kHz a code,
signoff sim on 5f74f0c). The same run at fast then gave 0.49 ps of limit cycle
and 0.276 ps of random jitter (development run on f87a6e6). The dco bench's
own push at slow and fast is read from an unsettled tank and is not yet
trusted (signoff/pending, dco_dac_push).
