============================================
Flat tail current cannot serve slow and fast
============================================

Cause
=====

bias_gen holds ibias_dco flat over temperature, but it gives 181 uA at slow and 230 uA at fast into the tail mirror. The table below gives the single-ended tank amplitude and the pair's forward V_BC after 6 ns at one code, from the dco bench deck with an ideal reference in place of bias_gen (schematic).

.. list-table::
   :header-rows: 1

   * - corner and codes
     - reference
     - amplitude
     - pair V_BC
   * - slow, coarse 63, fine 255 (3.39 GHz)
     - 181 uA
     - 0.058 V, still falling
     - -0.18 V
   * - slow, coarse 63, fine 255
     - 260 uA
     - 0.184 V
     - -0.05 V
   * - slow, coarse 63, fine 255
     - 300 uA
     - 0.247 V
     - +0.01 V
   * - fast, coarse 0, fine 0 (4.56 GHz)
     - 150 uA
     - 0.277 V
     - +0.07 V
   * - fast, coarse 0, fine 0
     - 200 uA
     - 0.376 V
     - +0.21 V
   * - fast, coarse 0, fine 0
     - 230 uA
     - 0.436 V
     - +0.30 V

At slow the oscillator runs close to its start-up limit at the low end of the band, where the coil Q is lowest. A free decay of the tank there with the pair disabled gave a loaded Q of 6.1, about 211 ohm differential, and with the pair's emitter and base resistance a hand estimate of the small-signal loop gain at 181 uA is only about 1.3. At fast the top of the band needs less current than bias_gen gives.

Fix
===

Not fixed. The tail reference must be set per part and band, for example by a small DAC that the sequencer sets from a tank peak detector, over about 150 to 300 uA.
