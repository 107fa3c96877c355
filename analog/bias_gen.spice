* ==============================================================================
* bias_gen.spice    Beta-multiplier reference with start-up and enable
* ==============================================================================

.subckt bias_gen en ibias_dco ibias_cml ibias_conv vdda vdd vss

* ------------------------------------------------------------------------------
* Core, 10 uA a branch on vdda
* ------------------------------------------------------------------------------

* gm/ID 13 at 1 uA/um, l = 1u for matching (gmid_sg13_hv_nmos.txt)
xm1    nb     nb     vss    vss   sg13_hv_nmos  w=10u   l=1u     ng=1
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* K = 8, weak inversion at 0.13 uA/um so the current follows T/R
xm2    pb     nb     ns     vss   sg13_hv_nmos  w=10u   l=1u     ng=1  m=8
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* 39 squares of rppd, about 10 kohm for 0.1 V at 10 uA
xr1    ns     vss    vss          rppd          w=0.5u  l=19.5u

* gm/ID 6 at 4 uA/um for a 0.3 V overdrive, low mirror mismatch
xm3    pb     pb     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xm4    nb     pb     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u

* ------------------------------------------------------------------------------
* DCO output, 200 uA from vdda
* ------------------------------------------------------------------------------

* 20 copies of xm3. Vdsat near 0.3 V leaves 0.4 V of margin with the pin at
* 1.0 V and vdda at 1.71 V.
xmdco  ibias_dco  pb  vdda  vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1  m=20
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u

* ------------------------------------------------------------------------------
* Divider and converter outputs, 100 uA each from vdd
* ------------------------------------------------------------------------------

* Copy of xm1 into the vdd branch. It is hv because its gate sits on the core.
xmnc   pc     nb     vss    vss   sg13_hv_nmos  w=10u   l=1u     ng=1
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* gm/ID 9.5 at 3.3 uA/um (gmid_sg13_lv_pmos.txt), Vdsat near 0.2 V against
* 0.34 V of headroom with the pin at 0.8 V
xmpc   pc     pc     vdd    vdd   sg13_lv_pmos  w=3u    l=0.5u   ng=1
+      ad=1.02p  as=1.02p  pd=6.68u   ps=6.68u
xmcml  ibias_cml   pc  vdd  vdd   sg13_lv_pmos  w=3u    l=0.5u   ng=1  m=10
+      ad=1.02p  as=1.02p  pd=6.68u   ps=6.68u
xmconv ibias_conv  pc  vdd  vdd   sg13_lv_pmos  w=3u    l=0.5u   ng=1  m=10
+      ad=1.02p  as=1.02p  pd=6.68u   ps=6.68u

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* en inverter on vdd
xmip   enb    en     vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmin   enb    en     vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u

* Level shifter to vdda. The pull-downs are four times wider than the
* cross-coupled loads because their gates see only 1.14 V at the slow corner.
xmls1  enhb   en     vss    vss   sg13_hv_nmos  w=2u    l=0.45u  ng=1
+      ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
xmls2  enh    enb    vss    vss   sg13_hv_nmos  w=2u    l=0.45u  ng=1
+      ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
xmls3  enhb   enh    vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmls4  enh    enhb   vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u

* shutdown clamps
xmoffp pb     enh    vdda   vdda  sg13_hv_pmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmoffn nb     enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmoffc pc     en     vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* While nb is low, su is pulled up and xmsi pushes current from pb into nb.
* Once the core runs, xmsn holds su near 10 mV and xmsi is reverse biased.
* The pull-up stays on while enabled, so it is kept under 1 uA.
xmsp   su     enhb   vdda   vdda  sg13_hv_pmos  w=0.3u  l=10u    ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* about 4 uA at the running nb, four times the pull-up at every corner
xmsn   su     nb     vss    vss   sg13_hv_nmos  w=4u    l=1u     ng=1
+      ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
xmsd   su     enb    vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmsi   pb     su     nb     vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

.ends bias_gen
