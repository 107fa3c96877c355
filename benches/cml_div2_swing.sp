output swing of cml_div2 at 4.6 GHz into cml_to_cmos
* ==============================================================================
* cml_div2_swing.sp    Divider output swing at the top of the band
* ==============================================================================

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* Every corner is driven with the slow corner's amplitude at the highest code
* (0.239 V single-ended, dco bench). It is the smallest amplitude of any corner
* at the top of the band, so it is the hardest case for the divider.
.param fdco  = 4.6g
.param atank = 0.239

.param vmid  = {vdd/2}

.include ../analog/cml_to_cmos.spice
.include ../analog/bias_gen.spice
.include ../analog/clk_buffer.spice
.include tank_drive.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsupa   vdda  0     {vdda}
vsup    vdd   0     {vdd}
xbias   vdd   ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen
xqdco   ibias_dco ibias_dco 0 0 npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Tank, differential about the centre tap at vdda, as in the duty bench
* ------------------------------------------------------------------------------
xtank   tankp tankn vdda tank_drive fdco={fdco} atank={atank}

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------
xdiv    tankp tankn divp divn ibias_cml vdd 0 cml_div2
xconv   divp  divn  clk ibias_conv vdd 0      cml_to_cmos
xbuf    clk   clk_out vdd 0                   clk_buffer
cout    clk_out 0   200f

* routes from the divider to the converter, as in pll_analog
xwdivp  divp    0   cparasitic c=5f
xwdivn  divn    0   cparasitic c=5f

* ------------------------------------------------------------------------------
* Reference converter at the row's minimum swing
* ------------------------------------------------------------------------------
* A second converter, with its own bias_gen, is driven by sines of the minimum
* swing (peak-to-peak differential) at the output frequency, high level at vdd
* as from the divider's loads. Its duty shows what that minimum leaves.
.param vmin = 0.5
xbref   vdd   rdco  rcml  rconv vdda vdd 0 bias_gen
xqref   rdco  rdco  0 0 npn13G2 Nx=1
vrefp   refp  0     sin({vdd-vmin/4} {vmin/4}  {fdco/2})
vrefn   refn  0     sin({vdd-vmin/4} {-vmin/4} {fdco/2})
xcref   refp  refn  rclk  rconv vdd 0      cml_to_cmos
xbufref rclk  rclk_out vdd 0               clk_buffer
cref    rclk_out 0  200f

* Kick the divider off its balanced equilibrium once the tank has settled.
ikick   0       divp pulse(0 20u 3n 10p 10p 30p 1)

* differential output, for the measures
bdiff   vdiff 0     v=v(divp)-v(divn)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options method=trap num_threads=1
.tran 1p 16n 0 2p

.meas tran tank_pp    pp  v(tankp) from=8n to=16n
.meas tran tank_amp_v param='tank_pp/2'

* twelve output periods from 10 ns against the tank period, 2 when it divides
.meas tran tfirst when v(vdiff)=0 rise=1  td=10n
.meas tran tlast  when v(vdiff)=0 rise=13 td=10n
.meas tran input_periods param='(tlast-tfirst)*fdco'
.meas tran output_periods param='12'
.meas tran div_ratio param='input_periods/output_periods'

* Peak-to-peak differential swing over those periods, zero unless it divides.
.meas tran dmax max v(vdiff) from=10n to=16n
.meas tran dmin min v(vdiff) from=10n to=16n
.meas tran swing_mv param='1000*(dmax-dmin)*(abs(div_ratio-2) < 0.02)'

* converter duty at its output, for the swing that it needs
.meas tran high1 trig v(clk) val=vmid td=10n rise=1 targ v(clk) val=vmid td=10n fall=1
.meas tran high2 trig v(clk) val=vmid td=10n rise=2 targ v(clk) val=vmid td=10n fall=2
.meas tran high3 trig v(clk) val=vmid td=10n rise=3 targ v(clk) val=vmid td=10n fall=3
.meas tran high4 trig v(clk) val=vmid td=10n rise=4 targ v(clk) val=vmid td=10n fall=4
.meas tran period4 trig v(clk) val=vmid td=10n rise=1 targ v(clk) val=vmid td=10n rise=5
.meas tran conv_duty_pct param='100*((high1+high2+high3+high4)/4 + (high1 < 0)*period4/4)/(period4/4)'


.meas tran rhigh1 trig v(rclk) val=vmid td=10n rise=1 targ v(rclk) val=vmid td=10n fall=1
.meas tran rhigh2 trig v(rclk) val=vmid td=10n rise=2 targ v(rclk) val=vmid td=10n fall=2
.meas tran rhigh3 trig v(rclk) val=vmid td=10n rise=3 targ v(rclk) val=vmid td=10n fall=3
.meas tran rhigh4 trig v(rclk) val=vmid td=10n rise=4 targ v(rclk) val=vmid td=10n fall=4
.meas tran rperiod4 trig v(rclk) val=vmid td=10n rise=1 targ v(rclk) val=vmid td=10n rise=5
.meas tran min_swing_duty_pct param='100*((rhigh1+rhigh2+rhigh3+rhigh4)/4 + (rhigh1 < 0)*rperiod4/4)/(rperiod4/4)'

.end
