* ==============================================================================
* dco_behavioural.spice    Phase-integrating DCO model, bank-code controlled
* ==============================================================================
* The deck sets .param dco_f_center (Hz at coarse 32, fine 128), dco_coarse_step,
* dco_fine_step (Hz a code, a higher code is slower) and dco_amplitude (V peak,
* single-ended).

.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 en ibias vdda vdd vss

* ------------------------------------------------------------------------------
* Bank codes from pin levels
* ------------------------------------------------------------------------------
* Linear in the pin voltage, so a switching bit moves the frequency along its
* own edge and the phase node stays a linear circuit.
bcoarse coarse vss v = (v(c0,vss) + 2*v(c1,vss) + 4*v(c2,vss) + 8*v(c3,vss)
+                      + 16*v(c4,vss) + 32*v(c5,vss)) / v(vdd,vss)
bfine   fine   vss v = (v(f0,vss) + 2*v(f1,vss) + 4*v(f2,vss) + 8*v(f3,vss)
+                      + 16*v(f4,vss) + 32*v(f5,vss) + 64*v(f6,vss) + 128*v(f7,vss)) / v(vdd,vss)

* ------------------------------------------------------------------------------
* Phase in cycles
* ------------------------------------------------------------------------------
* 1 pF charged by 1 pA per Hz gives 1 V a cycle. The current is held at zero
* in the operating point, and the 1 Tohm leak only gives that point a DC path.
cphase phase vss 1p
rphase phase vss 1t
bphase vss phase i = (time > 0 ? 1 : 0) * 1e-12 * ({dco_f_center}
+                    - {dco_coarse_step} * (v(coarse,vss) - 32)
+                    - {dco_fine_step} * (v(fine,vss) - 128))

* ------------------------------------------------------------------------------
* Tank, centred on vdda, silent while en is low
* ------------------------------------------------------------------------------
btankp tankp vss v = v(vdda,vss) + (v(en,vss) > v(vdd,vss)/2 ? {dco_amplitude} : 0) * sin(2*pi*v(phase,vss))
btankn tankn vss v = v(vdda,vss) - (v(en,vss) > v(vdd,vss)/2 ? {dco_amplitude} : 0) * sin(2*pi*v(phase,vss))

* Bias input
ribias ibias vss 2.5k

.ends dco
