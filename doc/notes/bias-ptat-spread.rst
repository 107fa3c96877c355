==================================
DCO bias current spread two to one
==================================

Cause
=====

The beta multiplier alone is PTAT, so ibias_dco ran from 144 uA at slow and cold to 291 uA at fast and hot at low supply, and the DCO tank amplitude followed it.

Fix
===

A V_BE/R loop adds a falling current, and ibias_dco is six PTAT units plus twelve V_BE/R units. The core devices were widened into weak inversion so that the current goes as 1/R. The bias bench gives 180.7 to 227.6 uA against 201.5 uA at tt (schematic, corners and crossings).
