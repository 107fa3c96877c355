======================================
Preset divider decayed in the tank run
======================================

Cause
=====

Once the duty bench drove the divider from a tank whose swing builds up over 2 ns, the .ic preset of divp and divn had decayed before the clock was large enough, and a divider with a stable balanced state never started.

Fix
===

The bench kicks divp with 1 fC at 3 ns, after the tank has settled, in place of the preset. A divider that stays balanced after the kick fails the run.
