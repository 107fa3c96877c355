* ==============================================================================
* dco_behavioural.spice    Phase-integrating DCO model, bank-code controlled
* ==============================================================================
* The deck sets .param dco_f_ref (Hz at dco_coarse_ref, dco_fine_ref),
* dco_coarse_step and dco_fine_step (Hz a code, a higher code is slower) and
* dco_amplitude (V peak, single-ended), each fitted to the corner.

.subckt dco tankp tankn c0 c1 c2 c3 c4 c5
+ fl0 fl1 fl2 fl3 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+ en ibias vdda vdd vss

* ------------------------------------------------------------------------------
* Bank codes from pin levels
* ------------------------------------------------------------------------------
* Linear in the pin voltage, so a switching line moves the frequency along its
* own edge and the phase node stays a linear circuit.
bcoarse coarse vss v = (v(c0,vss) + 2*v(c1,vss) + 4*v(c2,vss) + 8*v(c3,vss)
+                      + 16*v(c4,vss) + 32*v(c5,vss)) / v(vdd,vss)
bfine   fine   vss v = (v(fl0,vss) + 2*v(fl1,vss) + 4*v(fl2,vss) + 8*v(fl3,vss)
+                      + 16*(v(fu1,vss) + v(fu2,vss) + v(fu3,vss) + v(fu4,vss) + v(fu5,vss)
+                      + v(fu6,vss) + v(fu7,vss) + v(fu8,vss) + v(fu9,vss) + v(fu10,vss)
+                      + v(fu11,vss) + v(fu12,vss) + v(fu13,vss) + v(fu14,vss) + v(fu15,vss)))
+                      / v(vdd,vss)

* ------------------------------------------------------------------------------
* Phase in cycles
* ------------------------------------------------------------------------------
* 1 pF charged by 1 pA per Hz gives 1 V a cycle. The current is held at zero
* in the operating point, and the 1 Tohm leak only gives that point a DC path.
cphase phase vss 1p
rphase phase vss 1t
bphase vss phase i = (time > 0 ? 1 : 0) * 1e-12 * ({dco_f_ref}
+                    - {dco_coarse_step} * (v(coarse,vss) - {dco_coarse_ref})
+                    - {dco_fine_step} * (v(fine,vss) - {dco_fine_ref}))

* ------------------------------------------------------------------------------
* Tank, centred on vdda, silent while en is low
* ------------------------------------------------------------------------------
btankp tankp vss v = v(vdda,vss) + (v(en,vss) > v(vdd,vss)/2 ? {dco_amplitude} : 0) * sin(2*pi*v(phase,vss))
btankn tankn vss v = v(vdda,vss) - (v(en,vss) > v(vdd,vss)/2 ? {dco_amplitude} : 0) * sin(2*pi*v(phase,vss))

* Bias input
ribias ibias vss 2.5k

.ends dco
