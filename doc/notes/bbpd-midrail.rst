===================================
Comparator outputs hung at mid-rail
===================================

Cause
=====

Once the leading side switched its input off it lost its discharge path, and the outputs hung at mid-rail, so the NAND latch thresholds took the decision with 4 ps sigma and outliers.

Fix
===

One symmetric NMOS bridge between the input-pair drains, clocked by ref.
