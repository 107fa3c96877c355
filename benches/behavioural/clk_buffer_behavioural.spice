* ==============================================================================
* clk_buffer_behavioural.spice    Inverting clock buffer as a function of DCO phase
* ==============================================================================
* The output follows the behavioural DCO's phase, inverted as the three-stage
* chain, and in is only loaded.

.subckt clk_buffer in out vdd vss

* Input load of the first stage
cin in vss 20f

* Rail to rail, same edge shape as cml_div2
bout out vss v = v(vdd,vss) * 0.5 * (1 - tanh(4 * sin(pi*({dco_f_centre}*time + v(dco_deviation,vss)))))

.ends clk_buffer
