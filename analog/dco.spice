* ==============================================================================
* dco.spice    DCO parent, coil, core, banks and amplitude loop
* ==============================================================================
* Parent level, not a leaf cell. The leaf subcircuits come from the netlist
* that the deck includes, and the deck also includes coil.spice.

.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 fl0 fl1 fl2 fl3
+ fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+ amp0 amp1 amp2 amp3 amp4 amp5 en amp_en clk amp_hi amp_lo
+ ibias vdda vdd vss

* transformer, primary centre tap on vdda
xcoil    tankp tankn vdda secp secn cts coil

* pair and bias, the tail reference scaled from bias_gen's flat current
xcore    tankp tankn secp secn vdda cts en itail vdda vss dco_core
xdac     ibias amp0 amp1 amp2 amp3 amp4 amp5 en itail vdda vdd vss tail_dac

* amplitude detector, on with the DCO so that its tank load never changes
xamp     tankp tankn clk amp_en amp_hi amp_lo vdda vdd vss amp_det

* banks
xcoarse  tankp tankn c0 c1 c2 c3 c4 c5 vdd vss dco_coarse
xfine    tankp tankn fl0 fl1 fl2 fl3
+        fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+        vdd vss dco_fine

* wire loads
* Estimated for banks placed beside the coil with about 50 um of Metal5
* tank route a side at 0.1 fF/um.
xwp      tankp vss cparasitic c=5f
xwn      tankn vss cparasitic c=5f

.ends dco
