=============================================
Fine bank gate bias held a common-mode memory
=============================================

Cause
=====

A code step kicks both varactor gate nodes the same way, and that common-mode kick relaxed through half a gate resistor plus the Thevenin resistance of the 2/3 vdd divider, about 25 kohm in all, into the 4.6 pF of both gate nodes, about 110 ns. The 11 ns found earlier was the differential path only. After a 16-code step about 0.55 code remained for 12 reference cycles.

Fix
===

The gate resistors are 1.0 kohm and the divider is 0.86 and 1.8 kohm (450 uA from vdd), so the common mode relaxes with about 5 ns. A first cut with 1.2 kohm and a 0.8 kohm divider settled in 19.3 ns in the dco bench at tt (schematic), too close to the 20 ns budget. At the slow and cold crossing, where rhigh rises by 40%, it first read 21.3 ns, because single-cycle means of the gate common mode scatter by about 0.15 mV, close to 5% of the smaller kick there. The bench now judges a five-cycle running mean, which reads 19.8 ns at that crossing, against 14.1 ns at tt (dco bench runs, schematic). In rppd, which rises by only 9% there, the resistors damped the tank less at the fast and hot crossing and raised the pair's V_BC from 0.34 to 0.38 V, so they stay rhigh. The dco bench steps 16 fine codes at the 4.0 GHz codes and prints fine_settle_ns, the time until the cycle-averaged gate common mode stays within 5% of its kick. The gate resistors now load the tank by 2 kohm differential, which dco_core counts in its damping.
