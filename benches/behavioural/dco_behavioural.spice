* ==============================================================================
* dco_behavioural.spice    Phase-deviation DCO model on the tuning fit
* ==============================================================================
* The deck sets .param dco_f_centre (Hz at the fit's centre codes),
* dco_amplitude (V peak, single-ended), and the tuning fit as 1/f^2 relative to
* the centre: dco_wc0..dco_wc5, dco_wl0..dco_wl3 and dco_wu1..dco_wu15, one a
* bank line, with dco_load_centre the sum of the weights high at the centre.

* The behavioural dividers read the phase from this node
.global dco_deviation

.subckt dco tankp tankn c0 c1 c2 c3 c4 c5
+ fl0 fl1 fl2 fl3 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+ amp0 amp1 amp2 amp3 amp4 amp5 en amp_en clk amp_hi amp_lo
+ ibias vdda vdd vss

* ------------------------------------------------------------------------------
* Bank load
* ------------------------------------------------------------------------------
* Each line counts in proportion to its pin voltage, so a switching line moves
* the frequency along its own edge. The node holds the change of 1/f^2 from the
* centre in thousandths, which keeps it well above the solver's voltage
* tolerance.
bload load vss v = 1000 * (({dco_wc0}*v(c0,vss) + {dco_wc1}*v(c1,vss) + {dco_wc2}*v(c2,vss)
+                 + {dco_wc3}*v(c3,vss) + {dco_wc4}*v(c4,vss) + {dco_wc5}*v(c5,vss)
+                 + {dco_wl0}*v(fl0,vss) + {dco_wl1}*v(fl1,vss) + {dco_wl2}*v(fl2,vss)
+                 + {dco_wl3}*v(fl3,vss)
+                 + {dco_wu1}*v(fu1,vss) + {dco_wu2}*v(fu2,vss) + {dco_wu3}*v(fu3,vss)
+                 + {dco_wu4}*v(fu4,vss) + {dco_wu5}*v(fu5,vss) + {dco_wu6}*v(fu6,vss)
+                 + {dco_wu7}*v(fu7,vss) + {dco_wu8}*v(fu8,vss) + {dco_wu9}*v(fu9,vss)
+                 + {dco_wu10}*v(fu10,vss) + {dco_wu11}*v(fu11,vss) + {dco_wu12}*v(fu12,vss)
+                 + {dco_wu13}*v(fu13,vss) + {dco_wu14}*v(fu14,vss) + {dco_wu15}*v(fu15,vss))
+                 / {vdd} - {dco_load_centre})

* ------------------------------------------------------------------------------
* Phase deviation in cycles
* ------------------------------------------------------------------------------
* Only the deviation from dco_f_centre is integrated, 1 V a cycle, so the node
* stays within a few volts and the deck's rshunt takes nothing measurable
* from it. The current is held at zero in the operating point, and the load
* is bounded because the lines pass through any value while source stepping.
cdeviation dco_deviation vss 1p
rdeviation dco_deviation vss 1t
bdeviation vss dco_deviation i = (time > 0 ? 1 : 0) * 1e-12 * {dco_f_centre}
+                               * (1 / sqrt(max(1 + v(load,vss) / 1000, 0.5)) - 1)

* ------------------------------------------------------------------------------
* Tank, centred on vdda, silent while en is low
* ------------------------------------------------------------------------------
btankp tankp vss v = v(vdda,vss) + (v(en,vss) > v(vdd,vss)/2 ? {dco_amplitude} : 0)
+                    * sin(2*pi*({dco_f_centre}*time + v(dco_deviation,vss)))
btankn tankn vss v = v(vdda,vss) - (v(en,vss) > v(vdd,vss)/2 ? {dco_amplitude} : 0)
+                    * sin(2*pi*({dco_f_centre}*time + v(dco_deviation,vss)))

* Bias input, and amp_det's levels held in its window, where the
* characterised tail_dac code puts the transistor tank
ribias ibias vss 2.5k
vamp_lo amp_lo vss dc {vdd}
vamp_hi amp_hi vss dc 0

.ends dco
