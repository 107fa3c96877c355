==============================================
Loop bench tank preset stops slow and fast runs
==============================================

Cause
=====

The loop bench starts its DCO characterisation and its loop runs with .ic
v(tankp) = vdda + 0.3 and v(tankn) = vdda - 0.3. That forces 0.6 V across the
primary at the operating point, where the ideal coil's only impedance is its
series resistance, so the solution stores a large coil current, as the DCO
bench had found for its own preset. At tt the runs start and lock. At slow
(coarse 10, fine 192) and fast (coarse 38, fine 192) ngspice stops within
0.2 ns with "Timestep too small" in the npn13G2 pair. The failing slow deck
runs to its end with a preset of plus and minus 0.15 V.

Fix
===

Not made in this landing, because it changes the start of the tt run that
holds the lock row. The loop bench must preset the tank as the DCO bench does,
with about 0.8 V / coil_q across the primary.

Later
=====

The bench now presets 0.4 V / coil_q across the primary, and the loop runs at
slow and fast start from it (loop bench, two-run form).
