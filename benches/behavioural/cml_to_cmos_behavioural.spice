* ==============================================================================
* cml_to_cmos_behavioural.spice    CML to rail-to-rail converter model
* ==============================================================================

.subckt cml_to_cmos inp inn out ibias vdd vss

* Continuous transfer, so the output crossing is not tied to the time step
bout out vss v = v(vdd,vss) * 0.5 * (1 + tanh(v(inp,inn) / 0.05))

* Bias input
ribias ibias vss 5k

.ends cml_to_cmos
