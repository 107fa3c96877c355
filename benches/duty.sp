duty cycle of clk_out through cml_div2, cml_to_cmos and clk_buffer
* ==============================================================================
* duty.sp    Output duty cycle of the 2 GHz clock path
* ==============================================================================

.param fdco = 4.0g
.param rtank = 200
.param atank = 0.4
.param vmid = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and bias currents
* ------------------------------------------------------------------------------
vsup    vdd   0     {vdd}
ibcml   vdd   ibias_cml  dc 100u
ibconv  vdd   ibias_conv dc 100u

* ------------------------------------------------------------------------------
* Tank, differential at the centre-tap common mode
* ------------------------------------------------------------------------------
vtankp  srcp  0     sin({vdda} {atank}  {fdco})
vtankn  srcn  0     sin({vdda} {-atank} {fdco})
rtankp  srcp  tankp {rtank}
rtankn  srcn  tankn {rtank}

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

* clk route to clk_buffer and tspc_div16
xwclk   clk     0   cparasitic c=5f

* A symmetric divider has a balanced equilibrium, so the outputs start apart.
.ic v(divp)={vdd} v(divn)={vdd-0.4}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.options method=trap
.tran 1p 14.5n 0 5p

* high time of eight whole periods from 8 ns, negative when a fall comes first
.meas tran high1 trig v(clk_out) val=vmid td=8n rise=1 targ v(clk_out) val=vmid td=8n fall=1
.meas tran high2 trig v(clk_out) val=vmid td=8n rise=2 targ v(clk_out) val=vmid td=8n fall=2
.meas tran high3 trig v(clk_out) val=vmid td=8n rise=3 targ v(clk_out) val=vmid td=8n fall=3
.meas tran high4 trig v(clk_out) val=vmid td=8n rise=4 targ v(clk_out) val=vmid td=8n fall=4
.meas tran high5 trig v(clk_out) val=vmid td=8n rise=5 targ v(clk_out) val=vmid td=8n fall=5
.meas tran high6 trig v(clk_out) val=vmid td=8n rise=6 targ v(clk_out) val=vmid td=8n fall=6
.meas tran high7 trig v(clk_out) val=vmid td=8n rise=7 targ v(clk_out) val=vmid td=8n fall=7
.meas tran high8 trig v(clk_out) val=vmid td=8n rise=8 targ v(clk_out) val=vmid td=8n fall=8
.meas tran period8 trig v(clk_out) val=vmid td=8n rise=1 targ v(clk_out) val=vmid td=8n rise=9
.meas tran duty_pct param='100*((high1+high2+high3+high4+high5+high6+high7+high8)/8 + (high1 < 0)*period8/8)/(period8/8)'

.end
