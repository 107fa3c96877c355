supply power of each analog block, static codes near 4.0 GHz
* ==============================================================================
* power.sp    Supply power by block of the analog half
* ==============================================================================

* The blocks and routes of pll_analog.spice, each block on supplies of its own,
* with the loop deck's bank drivers and logic input cells on one more.
.include $ROOT/analog/bias_gen.spice
.include $ROOT/analog/dco_core.spice
.include $ROOT/analog/tail_dac.spice
.include $ROOT/analog/amp_det.spice
.include $ROOT/analog/dco_coarse.spice
.include $ROOT/analog/dco_fine.spice
.include $ROOT/analog/coil.spice
.include $ROOT/analog/dco.spice
.include $ROOT/analog/cml_div2.spice
.include $ROOT/analog/cml_to_cmos.spice
.include $ROOT/analog/clk_buffer.spice
.include $ROOT/analog/tspc_div16.spice
.include $ROOT/analog/bbpd.spice

.param tref = 8n
.param edge = 50p

* ------------------------------------------------------------------------------
* Supplies, one pair a block
* ------------------------------------------------------------------------------
vbias_a  vdda_bias   0  {vdda}
vbias_d  vdd_bias    0  {vdd}
vcore    vdda_core   0  {vdda}
vbanks   vdd_banks   0  {vdd}
vdiv2    vdd_div2    0  {vdd}
vconv    vdd_conv    0  {vdd}
vbuf     vdd_buf     0  {vdd}
vdiv16   vdd_div16   0  {vdd}
vpd      vdd_pd      0  {vdd}
vpins    vdd_pins    0  {vdd}
vbench   vdd_bench   0  {vdd}

* ------------------------------------------------------------------------------
* Static codes, coarse 23, fine 106 and tail_dac 18
* ------------------------------------------------------------------------------
* Coarse 23 with fine 106 is the code for 4.0 GHz at tt in the model bench's
* tuning table, and tail_dac 18 puts the tank in the middle of amp_det's window
* there (model bench at tt, on the commit that adds the amplitude calibration).
* The drivers are kit buffers.
vset_c0      c0_logic      0  {vdd}
vset_c1      c1_logic      0  {vdd}
vset_c2      c2_logic      0  {vdd}
vset_c3      c3_logic      0  0
vset_c4      c4_logic      0  {vdd}
vset_c5      c5_logic      0  0
vset_fl0     fl0_logic     0  0
vset_fl1     fl1_logic     0  {vdd}
vset_fl2     fl2_logic     0  0
vset_fl3     fl3_logic     0  {vdd}
vset_fu1     fu1_logic     0  {vdd}
vset_fu2     fu2_logic     0  {vdd}
vset_fu3     fu3_logic     0  {vdd}
vset_fu4     fu4_logic     0  {vdd}
vset_fu5     fu5_logic     0  {vdd}
vset_fu6     fu6_logic     0  {vdd}
vset_fu7     fu7_logic     0  0
vset_fu8     fu8_logic     0  0
vset_fu9     fu9_logic     0  0
vset_fu10    fu10_logic    0  0
vset_fu11    fu11_logic    0  0
vset_fu12    fu12_logic    0  0
vset_fu13    fu13_logic    0  0
vset_fu14    fu14_logic    0  0
vset_fu15    fu15_logic    0  0
vset_amp0    amp0_logic    0  0
vset_amp1    amp1_logic    0  {vdd}
vset_amp2    amp2_logic    0  0
vset_amp3    amp3_logic    0  0
vset_amp4    amp4_logic    0  {vdd}
vset_amp5    amp5_logic    0  0
vset_amp_en  amp_en_logic  0  {vdd}
vset_dco_en  dco_en_logic  0  {vdd}
vset_bias_en bias_en_logic 0  {vdd}
vset_div_rst div_rst_logic 0  0

* bank and control drivers
xdrv_c0      c0      c0_logic      vdd_pins  0  sg13g2_buf_1
xdrv_c1      c1      c1_logic      vdd_pins  0  sg13g2_buf_1
xdrv_c2      c2      c2_logic      vdd_pins  0  sg13g2_buf_1
xdrv_c3      c3      c3_logic      vdd_pins  0  sg13g2_buf_1
xdrv_c4      c4      c4_logic      vdd_pins  0  sg13g2_buf_1
xdrv_c5      c5      c5_logic      vdd_pins  0  sg13g2_buf_1
xdrv_fl0     fl0     fl0_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fl1     fl1     fl1_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fl2     fl2     fl2_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fl3     fl3     fl3_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu1     fu1     fu1_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu2     fu2     fu2_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu3     fu3     fu3_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu4     fu4     fu4_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu5     fu5     fu5_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu6     fu6     fu6_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu7     fu7     fu7_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu8     fu8     fu8_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu9     fu9     fu9_logic     vdd_pins  0  sg13g2_buf_1
xdrv_fu10    fu10    fu10_logic    vdd_pins  0  sg13g2_buf_1
xdrv_fu11    fu11    fu11_logic    vdd_pins  0  sg13g2_buf_1
xdrv_fu12    fu12    fu12_logic    vdd_pins  0  sg13g2_buf_1
xdrv_fu13    fu13    fu13_logic    vdd_pins  0  sg13g2_buf_1
xdrv_fu14    fu14    fu14_logic    vdd_pins  0  sg13g2_buf_1
xdrv_fu15    fu15    fu15_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp0    amp0    amp0_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp1    amp1    amp1_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp2    amp2    amp2_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp3    amp3    amp3_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp4    amp4    amp4_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp5    amp5    amp5_logic    vdd_pins  0  sg13g2_buf_1
xdrv_amp_en  amp_en  amp_en_logic  vdd_pins  0  sg13g2_buf_1
xdrv_dco_en  dco_en  dco_en_logic  vdd_pins  0  sg13g2_buf_1
xdrv_bias_en bias_en bias_en_logic vdd_pins  0  sg13g2_buf_1
xdrv_div_rst div_rst div_rst_logic vdd_pins  0  sg13g2_buf_1

* code routes, about 100 um of Metal2
xw_c0        c0      0  cparasitic c=10f
xw_c1        c1      0  cparasitic c=10f
xw_c2        c2      0  cparasitic c=10f
xw_c3        c3      0  cparasitic c=10f
xw_c4        c4      0  cparasitic c=10f
xw_c5        c5      0  cparasitic c=10f
xw_fl0       fl0     0  cparasitic c=10f
xw_fl1       fl1     0  cparasitic c=10f
xw_fl2       fl2     0  cparasitic c=10f
xw_fl3       fl3     0  cparasitic c=10f
xw_fu1       fu1     0  cparasitic c=10f
xw_fu2       fu2     0  cparasitic c=10f
xw_fu3       fu3     0  cparasitic c=10f
xw_fu4       fu4     0  cparasitic c=10f
xw_fu5       fu5     0  cparasitic c=10f
xw_fu6       fu6     0  cparasitic c=10f
xw_fu7       fu7     0  cparasitic c=10f
xw_fu8       fu8     0  cparasitic c=10f
xw_fu9       fu9     0  cparasitic c=10f
xw_fu10      fu10    0  cparasitic c=10f
xw_fu11      fu11    0  cparasitic c=10f
xw_fu12      fu12    0  cparasitic c=10f
xw_fu13      fu13    0  cparasitic c=10f
xw_fu14      fu14    0  cparasitic c=10f
xw_fu15      fu15    0  cparasitic c=10f
xw_amp0      amp0    0  cparasitic c=10f
xw_amp1      amp1    0  cparasitic c=10f
xw_amp2      amp2    0  cparasitic c=10f
xw_amp3      amp3    0  cparasitic c=10f
xw_amp4      amp4    0  cparasitic c=10f
xw_amp5      amp5    0  cparasitic c=10f
xw_amp_en    amp_en  0  cparasitic c=10f
xw_dco_en    dco_en  0  cparasitic c=10f
xw_bias_en   bias_en 0  cparasitic c=10f
xw_div_rst   div_rst 0  cparasitic c=10f

* ------------------------------------------------------------------------------
* Reference and the logic's input cells
* ------------------------------------------------------------------------------
vref_src  ref_src  0  pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
rref_src  ref_src  ref_in  50
xref_drv  ref      ref_in  vdd_bench  0  sg13g2_buf_4

xref_root ref_tree ref      vdd_pins  0  sg13g2_buf_8
cref_tree ref_tree 0        150f
xearly_ff early_q  early_qb ref_tree  early vdd_pins vdd_pins 0 sg13g2_dfrbp_1
xtap_ff   tap_q    tap_qb   tap       tap_qb vdd_pins vdd_pins 0 sg13g2_dfrbp_1
xtap_inv  tap_b    tap      vdd_pins  0  sg13g2_inv_1
xtapb_ff  tapb_q   tapb_qb  tap_b     tapb_qb vdd_pins vdd_pins 0 sg13g2_dfrbp_1
xw_early  early    0        cparasitic c=10f
xw_tap    tap      0        cparasitic c=10f

* ------------------------------------------------------------------------------
* Analog half
* ------------------------------------------------------------------------------
xbias  bias_en ibias_dco ibias_cml ibias_conv vdda_bias vdd_bias 0 bias_gen

xdco   tankp tankn c0 c1 c2 c3 c4 c5
+      fl0 fl1 fl2 fl3 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15
+      amp0 amp1 amp2 amp3 amp4 amp5 dco_en amp_en ref amp_hi amp_lo
+      ibias_dco vdda_core vdd_banks 0 dco

xdiv2  tankp tankn divp divn ibias_cml vdd_div2 0 cml_div2
xconv  divp divn clk2g ibias_conv vdd_conv 0 cml_to_cmos
xbuf   clk2g clk_out vdd_buf 0 clk_buffer
cload  clk_out 0 200f

xdiv16 clk2g div_rst fb fbb tap vdd_div16 0 tspc_div16
xpd    ref fb fbb early vdd_pd 0 bbpd

* routes between blocks, as in pll_analog.spice
xw_div  divp      0  cparasitic c=5f
xw_divn divn      0  cparasitic c=5f
xw_clk  clk2g     0  cparasitic c=10f
xw_fb   fb        0  cparasitic c=10f
xw_fbb  fbb       0  cparasitic c=10f
xw_tapr tap       0  cparasitic c=10f
xw_ref  ref       0  cparasitic c=10f
xw_amph amp_hi    0  cparasitic c=10f
xw_ampl amp_lo    0  cparasitic c=10f
xw_dco  ibias_dco 0  cparasitic c=10f
xw_cml  ibias_cml 0  cparasitic c=10f
xw_conv ibias_conv 0 cparasitic c=10f

* ------------------------------------------------------------------------------
* Start-up kicks
* ------------------------------------------------------------------------------
* The tank and the divider both have a balanced equilibrium that a noiseless
* simulator never leaves. 40 fC starts the tank at about a tenth of its
* amplitude, so that it must grow to its own level, and 1 fC into divp at
* 2 ns starts the divider.
ikick   tankn  tankp  pulse(0 2m 0 1p 1p 20p 1)
idkick  0      divp   pulse(0 20u 2n 10p 10p 30p 1)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The window holds three whole reference periods from 33 ns, once the tank has
* grown to its amplitude. tank_drift_pct compares the tank's peak-to-peak over
* the first and last 4 ns of the window.
.options method=trap
.tran 1p 57n 0 5p

.meas tran t_tank1  when v(tankp)=v(tankn) rise=10 td=33n
.meas tran t_tank2  when v(tankp)=v(tankn) rise=90 td=33n
.meas tran fdco_ghz param='80/(t_tank2-t_tank1)*1e-9'
.meas tran t_fb1    when v(fb)=v(fbb) rise=1 td=33n
.meas tran t_fb2    when v(fb)=v(fbb) rise=3 td=33n
.meas tran tfb_ns   param='(t_fb2-t_fb1)/2*1e9'
.meas tran tank_pp  pp v(tankp) from=33n to=57n
.meas tran pp_first pp v(tankp) from=33n to=37n
.meas tran pp_last  pp v(tankp) from=53n to=57n
.meas tran tank_drift_pct param='100*(pp_last/pp_first-1)'

.meas tran i_bias_a avg i(vbias_a) from=33n to=57n
.meas tran i_bias_d avg i(vbias_d) from=33n to=57n
.meas tran i_core   avg i(vcore)   from=33n to=57n
.meas tran i_banks  avg i(vbanks)  from=33n to=57n
.meas tran i_div2   avg i(vdiv2)   from=33n to=57n
.meas tran i_conv   avg i(vconv)   from=33n to=57n
.meas tran i_buf    avg i(vbuf)    from=33n to=57n
.meas tran i_div16  avg i(vdiv16)  from=33n to=57n
.meas tran i_pd     avg i(vpd)     from=33n to=57n
.meas tran i_pins   avg i(vpins)   from=33n to=57n

.meas tran bias_gen_mw    param='-(i_bias_a*vdda+i_bias_d*vdd)*1e3'
.meas tran dco_core_mw    param='-i_core*vdda*1e3'
.meas tran dco_banks_mw   param='-i_banks*vdd*1e3'
.meas tran cml_div2_mw    param='-i_div2*vdd*1e3'
.meas tran cml_to_cmos_mw param='-i_conv*vdd*1e3'
.meas tran clk_buffer_mw  param='-i_buf*vdd*1e3'
.meas tran tspc_div16_mw  param='-i_div16*vdd*1e3'
.meas tran bbpd_mw        param='-i_pd*vdd*1e3'
.meas tran pins_mw        param='-i_pins*vdd*1e3'
.meas tran analog_mw      param='bias_gen_mw+dco_core_mw+dco_banks_mw+cml_div2_mw+cml_to_cmos_mw+clk_buffer_mw+tspc_div16_mw+bbpd_mw+pins_mw'

.end
