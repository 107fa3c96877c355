* ==============================================================================
* bbpd_behavioural.spice    Bang-bang detector model with falling-edge retiming
* ==============================================================================

.subckt bbpd ref fb fbb early vdd vss

* Inputs, fbb is left unused
ain [ref fb] [clock sample_in] cmos_bridge
.model cmos_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* fb high at the ref rising edge means fb leads
asample sample_in clock null null decision decisionb sampler
.model sampler d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0
+                    rise_delay=1e-12 fall_delay=1e-12)

* Retime on the falling ref edge
ainvert clock clockb invert
.model invert d_inverter(rise_delay=5e-12 fall_delay=5e-12)
aretime decision clockb null null held heldb retime
.model retime d_dff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12 ic=0
+                   rise_delay=1e-12 fall_delay=1e-12)

* Output
aout [held] [early] cmos_levels
.model cmos_levels dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)

.ends bbpd
