===========================================
Extracted divider lost a fifth of its swing
===========================================

Cause
=====

On the first layout the swing bench (4.6 GHz, 0.239 V of tank) gave 638 mV peak-to-peak differential at slow on the extracted netlist, against 833 mV on the schematic (804 and 915 mV against 957 and 1036 mV at tt and fast). With capacitor groups taken out of the extracted netlist at slow, the swing was 799 mV with no wiring capacitance at all, 774 mV without the capacitance on outp, outn, mp and mn, and 718 mV without that between those four nets. The two drain tracks of each pair ran side by side on Metal2 across the 16.6 um array, which put 10.3 fF between outp and outn and 9.9 fF between mp and mn, and each latch sees that capacitance twice over.

Fix
===

The tail track of each pair now runs between its two drain tracks, which are 0.4 um wide. The capacitance between outp and outn fell to 5.8 fF and the wiring to 177 fF in all, and in the run of signoff/cml_div2.toml the extracted swing is 661 mV at slow, 823 mV at tt and 930 mV at fast (schematic 832, 956 and 1036 mV). What is left is mostly the drain-to-tail and substrate capacitance of the 16-finger pairs, within the 500 mV minimum of the row.
