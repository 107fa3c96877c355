bias_gen start-up, currents and power
* ==============================================================================
* bias.sp    bias_gen start-up on supply ramp and enable
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

* Both supplies ramp from zero in 1 us with en following vdd, so the block is
* already enabled while its supplies come up. en then falls at 3 us and rises
* again at 4 us, with 100 ps edges.
vvdda  vdda    0       pwl(0 0 1u {vdda})
vvdd   vdd     0       pwl(0 0 1u {vdd})
ven    en_src  0       pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd})
ren    en_src  en      1k
xwen   en      0       cparasitic c=5f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   en ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen

* ------------------------------------------------------------------------------
* Loads as in the consumers
* ------------------------------------------------------------------------------

* tail_dac's input diode behind its drain device, as in tail_dac, and the
* divider and converter bias diodes, 4/0.26 um in two fingers
.subckt bias_loads ibias_dco ibias_cml ibias_conv vdd vss
vmdco  ibias_dco  dco_load   0
xmddrn dco_load   vdd        dco_diode vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=63
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmdin  dco_diode  dco_load   vss       vss  sg13_hv_nmos  w=1u  l=1u     ng=1  m=250
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
vmcml  ibias_cml  cml_load   0
xncml  cml_load   cml_load   vss  vss  sg13_lv_nmos  w=4u  l=0.26u  ng=2
+      ad=0.6p  as=1.2p  pd=0.6u  ps=5.2u
vmconv ibias_conv conv_load  0
xnconv conv_load  conv_load  vss  vss  sg13_lv_nmos  w=4u  l=0.26u  ng=2
+      ad=0.6p  as=1.2p  pd=0.6u  ps=5.2u
xwdco  ibias_dco  vss  cparasitic c=10f
xwcml  ibias_cml  vss  cparasitic c=10f
xwconv ibias_conv vss  cparasitic c=10f
.ends bias_loads

xload  ibias_dco ibias_cml ibias_conv vdd 0 bias_loads

* ------------------------------------------------------------------------------
* Supply orders
* ------------------------------------------------------------------------------

* Two more copies see one supply ramp in 1 us and the other from 1 to 2 us,
* vdda first and vdd first, with en following vdd.
vadf   vdda_af  0       pwl(0 0 1u {vdda})
vddaf  vdd_af   0       pwl(0 0 1u 0 2u {vdd})
xdaf   vdd_af ibias_dco_af ibias_cml_af ibias_conv_af vdda_af vdd_af 0 bias_gen
xlaf   ibias_dco_af ibias_cml_af ibias_conv_af vdd_af 0 bias_loads

vadd   vdda_df  0       pwl(0 0 1u 0 2u {vdda})
vddd   vdd_df   0       pwl(0 0 1u {vdd})
xddf   vdd_df ibias_dco_df ibias_cml_df ibias_conv_df vdda_df vdd_df 0 bias_gen
xldf   ibias_dco_df ibias_cml_df ibias_conv_df vdd_df 0 bias_loads

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Gear integration is used because trap left a false supply current of several
* uA in the disabled state at this step size.
.option method=gear
.tran 0.1n 5u 0 0.5n

* steady currents, ripple and power, enabled
.meas tran idco_avg   avg i(v.xload.vmdco)  from=2.5u to=3u
.meas tran icml_avg   avg i(v.xload.vmcml)  from=2.5u to=3u
.meas tran iconv_avg  avg i(v.xload.vmconv) from=2.5u to=3u
.meas tran idco_pp    pp  i(v.xload.vmdco)  from=2.5u to=3u
.meas tran ivdda_avg  avg i(vvdda)  from=2.5u to=3u
.meas tran ivdd_avg   avg i(vvdd)   from=2.5u to=3u
.meas tran ibias_dco_ua  param='idco_avg*1e6'
.meas tran ibias_cml_ua  param='icml_avg*1e6'
.meas tran ibias_conv_ua param='iconv_avg*1e6'
.meas tran ripple_ua     param='idco_pp*1e6'
.meas tran power_mw      param='-(ivdda_avg*vdda+ivdd_avg*vdd)*1e3'

* Start-up is the time until every output has reached 75% of its design
* current (150 uA, 75 uA, 75 uA), which lies under the steady current of every
* corner and crossing. ramp_ns counts from the start of the supply ramp and
* start_ns from en at 0.6 V. A block that does not start fails the measure,
* which voids the run.
.meas tran ramp_dco   when i(v.xload.vmdco)=150u rise=1
.meas tran ramp_cml   when i(v.xload.vmcml)=75u  rise=1
.meas tran ramp_conv  when i(v.xload.vmconv)=75u  rise=1
.meas tran ramp_ns    param='max(max(ramp_dco,ramp_cml),ramp_conv)*1e9'

* The same for each supply order, counted from the start of the second ramp
.meas tran af_dco     when i(v.xlaf.vmdco)=150u rise=1
.meas tran af_cml     when i(v.xlaf.vmcml)=75u  rise=1
.meas tran af_conv    when i(v.xlaf.vmconv)=75u  rise=1
.meas tran df_dco     when i(v.xldf.vmdco)=150u rise=1
.meas tran df_cml     when i(v.xldf.vmcml)=75u  rise=1
.meas tran df_conv    when i(v.xldf.vmconv)=75u  rise=1
.meas tran vdda_first_ns param='(max(max(af_dco,af_cml),af_conv)-1u)*1e9'
.meas tran vdd_first_ns  param='(max(max(df_dco,df_cml),df_conv)-1u)*1e9'
.meas tran order_ramp_ns param='max(vdda_first_ns,vdd_first_ns)'

* supply current while disabled
.meas tran ioff_vdda  find i(vvdda) at=3.9u
.meas tran ioff_vdd   find i(vvdd)  at=3.9u
.meas tran off_ua     param='-(ioff_vdda+ioff_vdd)*1e6'

* restart on en, and the largest overshoot of ibias_dco after it
.meas tran en_rise    when v(en)=0.6      rise=1 td=3.5u
.meas tran start_dco  when i(v.xload.vmdco)=150u rise=1 td=3.5u
.meas tran start_cml  when i(v.xload.vmcml)=75u  rise=1 td=3.5u
.meas tran start_conv when i(v.xload.vmconv)=75u  rise=1 td=3.5u
.meas tran start_ns   param='(max(max(start_dco,start_cml),start_conv)-en_rise)*1e9'
.meas tran idco_peak  max i(v.xload.vmdco)  from=4u to=5u
.meas tran overshoot_pct param='100*(idco_peak/idco_avg-1)'

.end
