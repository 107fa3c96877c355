==============================================
Base bias and damping for a calibrated tail
==============================================

Cause
=====

With one flat tail current the core needed the 830 ohm damping resistor to hold the amplitude spread over corners, and the low end of the band still died at slow. The en switch sat in the V_BE multiplier's return and dropped 0.08 to 0.44 V, so cts did not follow V_BE. Moving the switch alone, with the multiplier at 1.84 V_BE, put the tail's forward V_BC at 0.34 to 0.43 V at slow, because the switch drop had been holding cts up when hot.

Fix
===

The en switch is an hv PMOS in the multiplier's feed, where its drop only trims the feed current. A resistor in the feed between cts and the multiplier (xrx, about 2.7 kohm against xrtop's 2.3 kohm) lifts cts by part of vdda, so the pair's bases and collectors move together with the supply. The multiplier ratio stays at 1.67. A grid of multiplier ratios (1.34, 1.49, 1.67 and 1.82) and feed resistors (1.8 to 6 um of rhigh, 2 um wide) set this point. The tail current comes from tail_dac, set by calibration into a 0.25 to 0.30 V window, so the damping resistor is removed.

The table below gives the figures at the search's first code (coarse 32, fine 128) and at the top of the band (coarse 0, fine 0) with the reference that gives 0.275 V at coarse 32. They come from development runs outside sign-off of the dco deck with cml_div2 as load and an ideal reference into dco_core's ibias, 20 ns from a 2 mA, 20 ps kick, trap at 5 ps, on the schematic of f976ba9.

.. list-table::
   :header-rows: 1

   * - corner
     - reference
     - amplitude at 32 / 0
     - tail V_BC
     - pair V_BC at 32 / 0
     - largest V_CE
   * - tt
     - 135 uA
     - 0.278 / 0.362 V
     - 0.161 V
     - 0.101 / 0.223 V
     - 1.41 V
   * - slow
     - 185 uA
     - 0.275 / 0.384 V
     - 0.250 V
     - -0.031 / 0.127 V
     - 1.52 V
   * - fast
     - 110 uA
     - 0.276 / 0.346 V
     - 0.123 V
     - 0.132 / 0.236 V
     - 1.39 V
   * - slow and cold
     - 150 uA
     - 0.276 / 0.367 V
     - 0.293 V
     - 0.197 / 0.331 V
     - 1.39 V
   * - fast and hot
     - 135 uA
     - 0.281 / 0.357 V
     - 0.123 V
     - 0.030 / 0.143 V
     - 1.39 V

With the amplitude in the window the limits hold at every corner and at both crossings. At the top of the band the amplitude is about 1.3 times that at coarse 32, and at slow and cold the pair's forward V_BC there is 0.33 V. At slow, coarse 63 fine 255 reached only 0.19 V and was still growing after 20 ns at 185 uA, so the search must raise the DAC there. With the damping resistor the same window needed 190 uA at tt and 250 uA at slow, and the top of the band at slow came to 1.59 V of V_CE.
