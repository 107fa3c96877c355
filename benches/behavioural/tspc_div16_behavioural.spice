* ==============================================================================
* tspc_div16_behavioural.spice    Ripple divide-by-16 model, synchronous release
* ==============================================================================

.subckt tspc_div16 clk rst fb fbb tap vdd vss

* Inputs
ain [clk rst] [clock reset] cmos_bridge
.model cmos_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Reset released on a clock edge
arelease reset clock null null reset_sync reset_syncb stage
.model stage d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0
+                  rise_delay=1e-12 fall_delay=1e-12)

* Four toggle stages, each clocked by the one before
ahigh high pullup
.model pullup d_pullup(load=0)
atoggle1 high clock null reset_sync q1 q1b toggle
atoggle2 high q1    null reset_sync q2 q2b toggle
atoggle3 high q2    null reset_sync q3 q3b toggle
atoggle4 high q3    null reset_sync q4 q4b toggle
.model toggle d_tff(clk_delay={div16_delay/4} set_delay=20e-12 reset_delay=20e-12 ic=0
+                   rise_delay=1e-12 fall_delay=1e-12)

* Outputs
aout [q4 q4b q3] [fb fbb tap] cmos_levels
.model cmos_levels dac_bridge(out_low=0 out_high={vdd} t_rise={div16_edge} t_fall={div16_edge})

.ends tspc_div16
