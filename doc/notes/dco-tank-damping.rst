=========================================
Tank damping resistor stays at every code
=========================================

Cause
=====

The amplitude of the transformer-feedback pair is set by the tail current and the tank's parallel resistance, and it grows with the coil Q at the fast corner and with f squared across the band. With the damping resistor left out at fast, the dco bench gave 0.51 V at 4.0 GHz and 0.64 V at the top of the band, a forward V_BC of 0.60 V, a V_CE of 1.66 V and 1.43 V across a thin-oxide device (dco bench run outside sign-off on the schematic, with the base bias and fine bank of this change and the bias_gen of its time).

Fix
===

The resistor stays at every code. It is about 830 ohm of rppd, and with the fine bank's 2 kohm gate bias and the divider input it brings the tank's parallel resistance at 4.0 GHz and tt from 354 to 248 ohm. That costs an estimated 1.5 dB of phase noise (10 log of the ratio), and 2.5 dB against the coil's own 442 ohm for every added loss together. The figures are hand estimates from the resistor values at tt and leave out the coarse bank and the base network. Even with the resistor, the pair's forward V_BC at the top of the band at fast is within a few millivolts of 0.3 V with the flat bias_gen, while the low end of the band at slow is short of current, so a flat tail current cannot hold both.
