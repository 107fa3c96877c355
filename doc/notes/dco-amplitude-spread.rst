=========================================
DCO amplitude spread broke the V_CE limit
=========================================

Cause
=====

The amplitude at mid-code ran from 0.30 V at slow to 0.53 V at fast, and grows with f squared across the band, so V_CE reached 1.75 V at fast.

Fix
===

A 900 ohm rppd across the tank, a 3.75 mA tail and a base bias at 0.82 vdda hold the spread near plus or minus 10%. The tank amplitude at tt is 0.35 V rather than 0.4 V. At fast, V_BC still reaches 0.33 V at the top coarse codes near 4.6 GHz (listed in signoff/pending).

Later
=====

The damping resistor and the 0.82 vdda base bias have changed since this
note (dco-tank-damping, dco-base-bias-tracking).
