================================
Output duty failed over mismatch
================================

Cause
=====

The first four-stage buffer had a 0.94% duty sigma, so the 3 sigma top was 53.6%. The small first stages and the kit's per-instance length spread dominated. Each inverter also added 0.3 to 0.6% of systematic skew, so the converter alone came out at 51.2%.

Fix
===

A larger three-stage buffer with each stage split into two instances (sigma 0.51% at tt), larger converter inverters, and an 8.5/5 um converter output driver with a retuned second buffer stage.
