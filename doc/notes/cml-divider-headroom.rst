====================================
Divider stayed balanced at fast, hot
====================================

Cause
=====

Driven from a tank at the DCO's amplitude, the divider with 1.6 mA tails did not divide 0.2 V at slow and 3.4 GHz, and at fast, 125 C and 1.14 V it stayed balanced with 0.3 V. The tail and clock devices shared 0.36 V, so both were in triode.

Fix
===

The clock pairs have no tail and are biased from a diode replica, and the latch pairs are 40 um. The divider now divides 3.4 to 4.6 GHz from 0.2 V of tank at every corner and crossing, and draws 3.45 mA at tt with 0.35 V of tank.
