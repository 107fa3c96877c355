* ==============================================================================
* cml_div2_behavioural.spice    Divide-by-two model with CML output levels
* ==============================================================================

.subckt cml_div2 inp inn outp outn ibias vdd vss

* Tank zero crossing
aclock [%vd(inp inn)] [clock] tank_bridge
.model tank_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)

* Toggle stage
ahigh high pullup
.model pullup d_pullup(load=0)
atoggle high clock null null half halfb toggle
.model toggle d_tff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0
+                   rise_delay=1e-12 fall_delay=1e-12)

* CML levels, 0.4 V below vdd
aout [half halfb] [outp outn] cml_levels
.model cml_levels dac_bridge(out_low={vdd-0.4} out_high={vdd} t_rise=15e-12 t_fall=15e-12)

* Bias input
ribias ibias vss 5k

.ends cml_div2
