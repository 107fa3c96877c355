duty cycle of cml_to_cmos into clk_buffer, driven by cml_div2
* ==============================================================================
* cml_to_cmos_duty.sp    Converter duty into clk_buffer at the corner
* ==============================================================================

* The converter is driven by the divider's schematic from the tank model of the
* duty bench, so the 400 ohm source, the swing and the edges are the divider's
* own at each corner. Only the converter is drawn in this configuration.
.include $ROOT/analog/cml_div2.spice
.include $ROOT/analog/clk_buffer.spice
.include $ROOT/analog/bias_gen.spice

* ------------------------------------------------------------------------------
* Tank drive, 4.0 GHz codes of the dco bench
* ------------------------------------------------------------------------------
*   corner   coil_q   amplitude
*   tt       11       0.305
*   slow     10       0.204
*   fast     12       0.369
.param fdco  = 4.0g
.param atank = {coil_q < 10.5 ? 0.204 : (coil_q > 11.5 ? 0.369 : 0.305)}
.param ltank = 0.8n
.param rtank = 148
.param ctank = {1/((6.2831853*fdco)**2*ltank) - 38f}
.param itank = {atank/rtank}
.param vmid  = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsupa   vdda  0     {vdda}
vsup    vdd   0     {vdd}
xbias   vdd   ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen
xqdco   ibias_dco ibias_dco 0 0 npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Tank and divider
* ------------------------------------------------------------------------------
itankp  vdda  tankp sin(0 {itank}  {fdco})
itankn  vdda  tankn sin(0 {-itank} {fdco})
ltankp  tankp vdda  {ltank}
ltankn  tankn vdda  {ltank}
rtankp  tankp vdda  {rtank}
rtankn  tankn vdda  {rtank}
ctankp  tankp 0     {ctank}
ctankn  tankn 0     {ctank}
xdiv    tankp tankn divp divn ibias_cml vdd 0 cml_div2

* The divider's output wiring, which its schematic leaves to its layout
xwdivp  divp  0     cparasitic c=4f
xwdivn  divn  0     cparasitic c=4f

* A 1 fC kick at 3 ns moves the divider off its balanced equilibrium.
ikick   0     divp  pulse(0 20u 3n 10p 10p 30p 1)

* ------------------------------------------------------------------------------
* Converter, buffer and loads
* ------------------------------------------------------------------------------
xconv   divp  divn  clk ibias_conv vdd 0 cml_to_cmos
xbuf    clk   clk_out vdd 0 clk_buffer
xtspcn  tspc_in clk 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xtspcp  tspc_in clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
xwclk   clk   0     cparasitic c=5f
cout    clk_out 0   200f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options method=trap num_threads=1
.tran 1p 18.5n 0 5p

* High time of eight whole periods from 12 ns, once the clock common mode has
* settled, negative when a fall comes first.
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

* The same at the converter output, into the buffer's input
.meas tran chigh1 trig v(clk) val=vmid td=12n rise=1 targ v(clk) val=vmid td=12n fall=1
.meas tran chigh8 trig v(clk) val=vmid td=12n rise=8 targ v(clk) val=vmid td=12n fall=8
.meas tran cperiod7 trig v(clk) val=vmid td=12n rise=1 targ v(clk) val=vmid td=12n rise=8
.meas tran conv_duty_pct param='100*((chigh1+chigh8)/2 + (chigh1 < 0)*cperiod7/7)/(cperiod7/7)'

* 2 when the clock runs at half the tank frequency
.meas tran div_ratio param='period8/8*fdco'

.end
