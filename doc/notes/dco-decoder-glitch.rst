===============================================
Decoder glitches over-stressed thin-oxide cells
===============================================

Cause
=====

A fast edge on f0 to f7 couples through the kit cells' gate-drain capacitance and pushed lightly loaded decoder nets 50 to 80 mV past a rail, 1.34 to 1.39 V across a cell at fast.

Fix
===

Each decoder and drive net carries 6 fF. That leaves 1.325 V at fast, 5 mV over the 1.32 V limit, because 25 fF cured it but slowed the decoder to 0.9 ns at slow. The remaining excess is listed in signoff/pending.

Later
=====

The decoder has moved into the logic (fine_decoder), and dco_fine holds one
inverter a line.
