* ==============================================================================
* cml_to_cmos_behavioural.spice    Converter output as a smooth function of DCO phase
* ==============================================================================
* The output follows the behavioural DCO's phase, in step with the
* behavioural cml_div2, and inp and inn are left unused. A tanh of the
* divider's output would sharpen the edges to a few ps, and the solver then
* rejects a large share of its steps.

.subckt cml_to_cmos inp inn out ibias vdd vss

* Rail to rail, same edge shape as cml_div2
bout out vss v = v(vdd,vss) * 0.5 * (1 + tanh(4 * sin(pi*({dco_f_centre}*time + v(dco_deviation,vss)))))

* Bias input
ribias ibias vss 5k

.ends cml_to_cmos
