duty cycle of clk_out through cml_div2, cml_to_cmos and clk_buffer
* ==============================================================================
* duty.sp    Output duty cycle of the 2 GHz clock path
* ==============================================================================

* Blocks that a configuration does not list come from their schematics, so
* cml_to_cmos.toml runs this deck with the schematic divider.
.include $ROOT/analog/cml_div2.spice
.include $ROOT/analog/cml_to_cmos.spice
.include $ROOT/analog/clk_buffer.spice
.include $ROOT/analog/bias_gen.spice
.include $ROOT/benches/tank_drive.spice

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------

* Single-ended tank amplitude (V) from the dco bench, loaded by cml_div2, at the
* lowest code, the 4.0 GHz codes and the highest code, with tail_dac at the
* code that the bench's calibration sets (signoff sim on 5f74f0c at tt,
* 280c34d at slow and f87a6e6 at fast). coil_q tells the corners apart, fdco
* picks the band end, and a crossing sets alow, amid and ahigh with --at from
* its own dco run.
*
*   corner   alow    amid    ahigh
*   tt       0.235   0.302   0.367
*   slow     0.225   0.340   0.407
*   fast     0.240   0.270   0.353
.param fdco  = 4.0g
.param alow  = {coil_q < 10.5 ? 0.225 : (coil_q > 11.5 ? 0.240 : 0.235)}
.param amid  = {coil_q < 10.5 ? 0.340 : (coil_q > 11.5 ? 0.270 : 0.302)}
.param ahigh = {coil_q < 10.5 ? 0.407 : (coil_q > 11.5 ? 0.353 : 0.367)}
.param tlow  = {alow}
.param tmid  = {amid}
.param thigh = {ahigh}
.param atank = {fdco < 3.7g ? tlow : (fdco > 4.3g ? thigh : tmid)}

.param vmid  = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsupa   vdda  0     {vdda}
vsup    vdd   0     {vdd}
xbias   vdd   ibias_dco bias_cml ibias_conv vdda vdd 0 bias_gen
vmcml   bias_cml ibias_cml 0

* DCO tail reference, tail_dac's input diode behind its drain device
xmddrn  ibias_dco vdd dco_diode 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=63
+       ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdin   dco_diode ibias_dco 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=250
+       ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Tank, differential about the centre tap at vdda
* ------------------------------------------------------------------------------
xtank   tankp tankn vdda tank_drive fdco={fdco} atank={atank}

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------
xdiv    tankp tankn divp divn ibias_cml vdd 0 cml_div2
xconv   divp  divn  clk ibias_conv vdd 0      cml_to_cmos
xbuf    clk   clk_out vdd 0                   clk_buffer

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* tspc_div16 clock input, about 5 fF of gates
xtspcn  tspc_in clk 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xtspcp  tspc_in clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
cout    clk_out 0   200f

* Routes between blocks, as in pll_analog; the wiring inside the divider and
* converter comes from their layout
xwdivp  divp    0   cparasitic c=5f
xwdivn  divn    0   cparasitic c=5f
xwclk   clk     0   cparasitic c=5f

* A symmetric divider has a balanced equilibrium that a noiseless simulator
* never leaves. A 1 fC kick into divp at 3 ns, once the tank has settled,
* stands in for noise. A divider that stays balanced after it fails the run.
ikick   0       divp pulse(0 20u 3n 10p 10p 30p 1)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options method=trap
.tran 1p 18.5n 0 5p

* tank amplitude at the divider input and the bias currents
.meas tran tank_pp    pp  v(tankp) from=4n to=12n
.meas tran tank_amp_v param='tank_pp/2'
.meas tran icml_avg   avg i(vmcml) from=4n to=12n
.meas tran ibias_cml_ua param='icml_avg*1e6'

* high time of eight whole periods from 12 ns, negative when a fall comes first.
* The clock common mode takes until about 12 ns to settle after the kick.
.meas tran high1 trig v(clk_out) val=vmid td=12n rise=1 targ v(clk_out) val=vmid td=12n fall=1
.meas tran high2 trig v(clk_out) val=vmid td=12n rise=2 targ v(clk_out) val=vmid td=12n fall=2
.meas tran high3 trig v(clk_out) val=vmid td=12n rise=3 targ v(clk_out) val=vmid td=12n fall=3
.meas tran high4 trig v(clk_out) val=vmid td=12n rise=4 targ v(clk_out) val=vmid td=12n fall=4
.meas tran high5 trig v(clk_out) val=vmid td=12n rise=5 targ v(clk_out) val=vmid td=12n fall=5
.meas tran high6 trig v(clk_out) val=vmid td=12n rise=6 targ v(clk_out) val=vmid td=12n fall=6
.meas tran high7 trig v(clk_out) val=vmid td=12n rise=7 targ v(clk_out) val=vmid td=12n fall=7
.meas tran high8 trig v(clk_out) val=vmid td=12n rise=8 targ v(clk_out) val=vmid td=12n fall=8
.meas tran period8 trig v(clk_out) val=vmid td=12n rise=1 targ v(clk_out) val=vmid td=12n rise=9
.meas tran duty_pct param='100*((high1+high2+high3+high4+high5+high6+high7+high8)/8 + (high1 < 0)*period8/8)/(period8/8)'

* 2 when clk_out runs at half the tank frequency
.meas tran div_ratio  param='period8/8*fdco'

.end
