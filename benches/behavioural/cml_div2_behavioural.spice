* ==============================================================================
* cml_div2_behavioural.spice    Divide-by-two as a smooth function of DCO phase
* ==============================================================================
* The outputs follow the behavioural DCO's phase, not the tank, so that no
* comparator or bridge sits between the phase and the divider chain. inp and
* inn are left unused.

.subckt cml_div2 inp inn outp outn ibias vdd vss

* CML levels, 0.4 V below vdd, about 30 ps from 20% to 80% at 2 GHz
bhalf half vss v = tanh(4 * sin(pi*({dco_f_centre}*time + v(dco_deviation,vss))))
boutp outp vss v = v(vdd,vss) - 0.2 + 0.2 * v(half,vss)
boutn outn vss v = v(vdd,vss) - 0.2 - 0.2 * v(half,vss)

* Bias input
ribias ibias vss 5k

.ends cml_div2
