===========================================
Middle gear of 16 to 32 decisions too short
===========================================

Cause
=====

With the gear change timed as in gear-change-phase, a middle gear of 16 to
32 decisions still left low gear starting up to 0.56 code off the static
code. The middle-gear limit cycle is still settling from the phase error it
starts with, which reaches about 7 ps when the high-gear runs are uneven.
The figure comes from a development sweep of the low_gear_start case over
eighths of a code, two seeds and presets 3 codes above and 2 below (32 runs
of the model with the nominal tt parameters).

Fix
===

Middle gear runs 32 to 64 decisions, and the same sweep stays within 0.25
code. Low gear starts about 16 cycles (0.13 us) later than with 16 to 32.

Later
=====

Superseded by middle-gear-mean, which loads the mean applied code over whole
limit cycles in 8 to 64 decisions.
