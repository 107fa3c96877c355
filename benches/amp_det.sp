amp_det thresholds, tank load, power and thin-oxide stress
* ==============================================================================
* amp_det.sp    Peak detector thresholds on a ramped tank amplitude
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and meters
* ------------------------------------------------------------------------------

vsupa  vdda      0         {vdda}
vsup   vdd       0         {vdd}
vmvdda vdda      vdda_det  0
vmvdd  vdd       vdd_det   0

* ref_clk at 125 MHz with 100 ps edges, first rising edge at 4 ns. en falls
* at 560 ns, after the ramp, for the off state.
vclk   clk       0         pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
ven    en        0         pwl(0 {vdd} 560n {vdd} 560.1n 0)

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------

* A 4.0 GHz differential sine about vdda behind 125 ohm a side, the tank's
* parallel resistance of about 250 ohm differential. The single-ended source
* amplitude holds 0.21 V for 40 ns while the detector settles, then ramps to
* 0.34 V at 0.25 mV a ns, about 2 mV a reference cycle.
.param ftank = 4.0g
vftank ftank_ghz 0         {ftank/1g}
vamp   amplitude 0         pwl(0 0.21 40n 0.21 560n 0.34)
bsrcp  srcp      0         v = v(vdda) + v(amplitude)*sin(6.2831853*ftank*time)
bsrcn  srcn      0         v = v(vdda) - v(amplitude)*sin(6.2831853*ftank*time)
rsrcp  srcp      tankp     125
rsrcn  srcn      tankn     125
vmtp   tankp     tankp_det 0
vmtn   tankn     tankn_det 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   tankp_det tankn_det clk en amp_hi amp_lo vdda_det vdd_det 0 amp_det

* logic input pin and route, about 5 fF each
camphi amp_hi    0         5f
camplo amp_lo    0         5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* 20 ps is 12.5 steps a tank cycle. The thresholds of static runs at 5, 10 and
* 20 ps agreed within 0.1 mV, and the run stays within its CPU minute.
.tran 20p 600n 0 20p

.control
set num_threads=1
run

define larger(a, b) (a + b + abs(a - b)) / 2
let half_vdd = mean(v(vdd)) / 2

* Thresholds. Each output's first rise after the settling time belongs to
* the decision of the clk edge before it, and the threshold is the tank
* amplitude at tankp over the four tank cycles before that edge, taken as
* the fundamental by projection because a 20 ps grid misses the crest by up
* to 8 mV. An output that never rises, or is high already when the ramp
* starts, fails the measure and voids the run.
meas tran lo_rise when v(amp_lo)=$&half_vdd rise=1 td=40n
meas tran hi_rise when v(amp_hi)=$&half_vdd rise=1 td=40n
let lo_edge = 4n + 8n*floor((lo_rise - 4n)/8n)
let hi_edge = 4n + 8n*floor((hi_rise - 4n)/8n)
let lo_from = lo_edge - 1n
let hi_from = hi_edge - 1n
let omega = 6.2831853e9*v(ftank_ghz)[0]
let swing_sin = (v(tankp) - v(vdda))*sin(omega*time)
let swing_cos = (v(tankp) - v(vdda))*cos(omega*time)
meas tran lo_sin avg swing_sin from=$&lo_from to=$&lo_edge
meas tran lo_cos avg swing_cos from=$&lo_from to=$&lo_edge
meas tran hi_sin avg swing_sin from=$&hi_from to=$&hi_edge
meas tran hi_cos avg swing_cos from=$&hi_from to=$&hi_edge
let amp_lo_v = 2*sqrt(lo_sin^2 + lo_cos^2)
let amp_hi_v = 2*sqrt(hi_sin^2 + hi_cos^2)
print amp_lo_v amp_hi_v

* Tank load over the ramp, the current into each tank pin projected on the
* pin's dv/dt, so conduction and the rectified DC fall out
let slope_p = deriv(v(tankp))
let slope_n = deriv(v(tankn))
let charge_p = i(vmtp)*slope_p
let charge_n = i(vmtn)*slope_n
let square_p = slope_p*slope_p
let square_n = slope_n*slope_n
meas tran num_p avg charge_p from=40n to=560n
meas tran num_n avg charge_n from=40n to=560n
meas tran den_p avg square_p from=40n to=560n
meas tran den_n avg square_n from=40n to=560n
let load_p_ff = 1e15*num_p/den_p
let load_n_ff = 1e15*num_n/den_n
print load_p_ff load_n_ff

* Power from both supplies and both tank pins, whole cycles over the ramp
let supply_power = i(vmvdda)*v(vdda) + i(vmvdd)*v(vdd) + i(vmtp)*v(tankp) + i(vmtn)*v(tankn)
meas tran power_avg avg supply_power from=40n to=552n
let power_mw = 1e3*power_avg
print power_mw

* Disabled: both outputs low and the supply current 40 ns after en falls
meas tran off_lo find v(amp_lo) at=599n
meas tran off_hi find v(amp_hi) at=599n
meas tran off_vdda find i(vmvdda) at=599n
meas tran off_vdd find i(vmvdd) at=599n
let off_outputs_v = larger(abs(off_lo), abs(off_hi))
let off_ua = 1e6*(abs(off_vdda) + abs(off_vdd))
print off_outputs_v off_ua

* Largest voltage across any two terminals of a thin-oxide device, en low
* included
let stress = 0
let stress = larger(stress, vecmax(abs(v(amp_hi))))
let stress = larger(stress, vecmax(abs(v(amp_lo))))
let stress = larger(stress, vecmax(abs(v(clk))))
let stress = larger(stress, vecmax(abs(v(en))))
let stress = larger(stress, vecmax(abs(v(xdut.clkn))))
let stress = larger(stress, vecmax(abs(v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmph.q))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmph.qb))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmpl.q))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmpl.qb))))
let stress = larger(stress, vecmax(abs(v(amp_hi)-v(vdd_det))))
let stress = larger(stress, vecmax(abs(v(amp_hi)-v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(amp_hi)-v(xdut.xcmph.ox))))
let stress = larger(stress, vecmax(abs(v(amp_hi)-v(xdut.xcmph.qb))))
let stress = larger(stress, vecmax(abs(v(amp_lo)-v(vdd_det))))
let stress = larger(stress, vecmax(abs(v(amp_lo)-v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(amp_lo)-v(xdut.xcmpl.ox))))
let stress = larger(stress, vecmax(abs(v(amp_lo)-v(xdut.xcmpl.qb))))
let stress = larger(stress, vecmax(abs(v(clk)-v(vdd_det))))
let stress = larger(stress, vecmax(abs(v(clk)-v(xdut.clkn))))
let stress = larger(stress, vecmax(abs(v(en)-v(vdd_det))))
let stress = larger(stress, vecmax(abs(v(en)-v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.clkn))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.xcmph.ox))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.xcmph.q))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.xcmph.qb))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.xcmpl.ox))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.xcmpl.q))))
let stress = larger(stress, vecmax(abs(v(vdd_det)-v(xdut.xcmpl.qb))))
let stress = larger(stress, vecmax(abs(v(xdut.enb)-v(xdut.xcmph.ox))))
let stress = larger(stress, vecmax(abs(v(xdut.enb)-v(xdut.xcmpl.ox))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmph.ox)-v(xdut.xcmph.qb))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmph.q)-v(xdut.xcmph.qb))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmpl.ox)-v(xdut.xcmpl.qb))))
let stress = larger(stress, vecmax(abs(v(xdut.xcmpl.q)-v(xdut.xcmpl.qb))))
let lv_stress_v = stress
print lv_stress_v
.endc

.end
