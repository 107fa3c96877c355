* ==============================================================================
* bias_gen_behavioural.spice    Bias outputs as ideal currents, enabled by en
* ==============================================================================
* Currents at the middle of their specified ranges. The behavioural DCO and
* CML blocks only load their bias pins, so the settling run needs no more.

.subckt bias_gen en ibias_dco ibias_cml ibias_conv vdda vdd vss

* Enable, smooth around vdd/2
bon on vss v = 0.5 * (1 + tanh((v(en,vss) - v(vdd,vss)/2) / 0.05))

* Output currents
bdco  vdda ibias_dco  i = 200e-6 * v(on,vss)
bcml  vdd  ibias_cml  i = 100e-6 * v(on,vss)
bconv vdd  ibias_conv i = 100e-6 * v(on,vss)

.ends bias_gen
