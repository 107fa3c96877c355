===========================
Held preset three codes off
===========================

Cause
=====

A held integrator leaves the high-gear windows balanced for a preset up to
about 8 codes off, since kp is 16 codes. In the low_gear_start case, whose
presets are 3 codes above or 2 below the static code, high gear shifted with
the stale preset, middle gear (kp 2) could not turn the phase, and low gear
started up to 1.375 code off.

Fix
===

A middle gear whose phase has not turned after the 16 decisions of its hold
returns to high gear with the integrator free, and high gear then shifts on
its own limit-cycle centre. The low_gear_start case passes, with the worst
start 0.25 code off.
