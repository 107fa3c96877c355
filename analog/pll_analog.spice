* ==============================================================================
* pll_analog.spice    Analog half of the PLL, every leaf block
* ==============================================================================
* Parent level, not a leaf cell. The leaf subcircuits come from the netlist that
* the deck includes; this file adds only instances and estimated wire loads.

.subckt pll_analog ref early tap c0 c1 c2 c3 c4 c5
+ fl0 fl1 fl2 fl3 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+ amp0 amp1 amp2 amp3 amp4 amp5 amp_en amp_hi amp_lo
+ dco_en bias_en div_rst clk_out vdda vdd vss

* bias
xbias  bias_en ibias_dco ibias_cml ibias_conv vdda vdd vss bias_gen

* oscillator
xdco   tankp tankn c0 c1 c2 c3 c4 c5
+      fl0 fl1 fl2 fl3 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+      amp0 amp1 amp2 amp3 amp4 amp5 dco_en amp_en ref amp_hi amp_lo
+      ibias_dco vdda vdd vss dco

* output path
xdiv2  tankp tankn divp divn ibias_cml vdd vss cml_div2
xconv  divp divn clk2g ibias_conv vdd vss cml_to_cmos
xbuf   clk2g clk_out vdd vss clk_buffer

* feedback path
xdiv16 clk2g div_rst fb fbb tap vdd vss tspc_div16
xpd    ref fb fbb early vdd vss bbpd

* wire loads
* Routes between blocks, estimated from a floorplan with the DCO, dividers and
* detector about 100 um apart: 0.1 fF/um on Metal3 for the clock and feedback
* routes. The wiring inside the drawn cml_div2 and cml_to_cmos comes from
* their extraction.
xw_div  divp vss cparasitic c=5f
xw_divn divn vss cparasitic c=5f
xw_clk  clk2g vss cparasitic c=10f
xw_fb   fb vss cparasitic c=10f
xw_fbb  fbb vss cparasitic c=10f
xw_tap  tap vss cparasitic c=10f
xw_ref  ref vss cparasitic c=10f
xw_amph amp_hi vss cparasitic c=10f
xw_ampl amp_lo vss cparasitic c=10f
xw_dco  ibias_dco vss cparasitic c=10f
xw_cml  ibias_cml vss cparasitic c=10f
xw_conv ibias_conv vss cparasitic c=10f

.ends pll_analog
