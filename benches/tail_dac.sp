tail_dac output current at every code into the DCO reference diode
* ==============================================================================
* tail_dac.sp    tail_dac transfer, steps, end ratios and stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and code lines
* ------------------------------------------------------------------------------

vsupa  vdda      0         {vdda}
vsup   vdd       0         {vdd}
vmvdda vdda      vdda_det  0
vmvdd  vdd       vdd_det   0

* bias_gen's flat current, as in the DCO
xbias  vdd ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen
vmin   ibias_dco ibias_in  0
xqcml  ibias_cml  ibias_cml  0  0  npn13G2  Nx=1
xqconv ibias_conv ibias_conv 0  0  npn13G2  Nx=1

* Code lines from the 1.2 V logic count up from 0 to 63, one code every
* 30 ns, so code n is held from 30n to 30n + 30 ns. en falls at 1920 ns for
* the off state, which is read 180 ns later.
.param hold = 30n
va0    amp0      0         pulse(0 {vdd} {1*hold}  100p 100p {1*hold-100p}  {2*hold})
va1    amp1      0         pulse(0 {vdd} {2*hold}  100p 100p {2*hold-100p}  {4*hold})
va2    amp2      0         pulse(0 {vdd} {4*hold}  100p 100p {4*hold-100p}  {8*hold})
va3    amp3      0         pulse(0 {vdd} {8*hold}  100p 100p {8*hold-100p}  {16*hold})
va4    amp4      0         pulse(0 {vdd} {16*hold} 100p 100p {16*hold-100p} {32*hold})
va5    amp5      0         pulse(0 {vdd} {32*hold} 100p 100p {32*hold-100p} {64*hold})
ven    en        0         pwl(0 {vdd} 1920n {vdd} 1920.1n 0)

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xdut   ibias_in amp0 amp1 amp2 amp3 amp4 amp5 en ibias_out vdda_det vdd_det 0 tail_dac

* dco_core's reference, an npn13G2 diode with 1.35 pF
vmout  ibias_out ref       0
xqref  ref       ref       0  0  npn13G2  Nx=1
xcref  ref       0         cap_cmim  w=30u  l=30u

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

* Gear, because trap rings on the code edges at this step
.option method=gear
.tran 0.5n 2100n 0 0.5n

.control
set num_threads=1
run
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

* output current at the end of each code's hold, where the mirror has settled
let current = vector(64)
let code = 0
while code < 64
  let sample = 30n*code + 29n
  meas tran held find i(vmout) at=$&sample
  let current[code] = held
  let value = 1e6*held
  echo "iout_ua_$&code = $&value"
  let code = code + 1
end

* bias_gen's current and the DAC's supply power at the mid code
meas tran input_mid find i(vmin) at=989n
meas tran vdda_mid find i(vmvdda) at=989n
meas tran vdd_mid find i(vmvdd) at=989n
let input_ua = 1e6*input_mid
let power_mw = 1e3*(vdda_mid*v(vdda)[0] + vdd_mid*v(vdd)[0])

* End ratios against bias_gen's current, and each step as a share of the
* current below it. Every unit is the same device, so the smallest step is
* the monotonicity check and the largest is the amplitude resolution.
let ratio_low = current[0]/input_mid
let ratio_high = current[63]/input_mid
let step_min_pct = 1e6
let step_max_pct = 0
let code = 1
while code < 64
  let below = code - 1
  let step = 100*(current[code] - current[below])/current[below]
  let step_min_pct = smaller(step_min_pct, step)
  let step_max_pct = larger(step_max_pct, step)
  let code = code + 1
end
print input_ua ratio_low ratio_high step_min_pct step_max_pct power_mw

* Disabled: current into the reference diode, and the DAC's leakage from
* vdda into its own pull-down
meas tran off_out find i(vmout) at=2099n
meas tran off_vdda find i(vmvdda) at=2099n
let off_na = 1e9*abs(off_out)
let leak_na = 1e9*abs(off_vdda)

* largest voltage across any two terminals of the en inverter, the only
* thin-oxide device
let stress = vecmax(abs(v(en) - v(xdut.enb)))
let stress = larger(stress, vecmax(abs(v(vdd_det) - v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(vdd_det) - v(en))))
let stress = larger(stress, vecmax(abs(v(xdut.enb))))
let stress = larger(stress, vecmax(abs(v(en))))
let stress = larger(stress, vecmax(abs(v(vdd_det))))
let lv_stress_v = stress
print off_na leak_na lv_stress_v
.endc

.end
