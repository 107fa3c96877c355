=============================================
Whole transistor loop far over its CPU budget
=============================================

Cause
=====

Each PSP103 evaluation costs about 10 us and ngspice takes about 3.5 Newton iterations a step. The whole deck holds 420 MOS devices (the fine bank with its thermometer decoder 144, tspc_div16 73, bbpd with its kit flop 60, and the 17 bank and control drivers 68), so it runs at about 4.3 CPU-s a simulated ns at a 5 ps step. The loop bench at tt took 61.6 CPU-minutes in CI for a 0.9 us run, and the planned 2.0 us run took 141 CPU-minutes, against a 20-minute budget. A 10 ps step took more iterations a step and saved nothing, and looser tolerances saved 12%.

Fix
===

The CI loop run stops at 0.9 us, 46 cycles after the shift to low gear at tt, so the last 32 cycles are judged in low gear. The planned 2.0 us run is the make target loop-long, whose result is recorded in the README.
