* ==============================================================================
* bias_gen.spice    Temperature-flat reference from PTAT and V_BE/R currents
* ==============================================================================

.subckt bias_gen en ibias_dco ibias_cml ibias_conv vdda vdd vss

* ------------------------------------------------------------------------------
* PTAT core, 10 uA a branch on vdda
* ------------------------------------------------------------------------------

* Four unit devices keep xm1 and xm2 in weak inversion (0.25 uA/um), where the
* current goes as 1/R. At 1 uA/um it moved 13% at the bcs resistor corner.
xm1    nb     nb     vss    vss   sg13_hv_nmos  w=10u   l=1u     ng=1  m=4
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* K = 8
xm2    pb     nb     ns     vss   sg13_hv_nmos  w=10u   l=1u     ng=1  m=32
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* 30 squares of rppd, n Ut ln K over about 8 kohm for 9.7 uA
xr1    ns     vss    vss          rppd          w=0.5u  l=14.8u

* gm/ID 6 at 4 uA/um for a 0.3 V overdrive, low mirror mismatch
xm3    pb     pb     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xm4    nb     pb     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u

* ------------------------------------------------------------------------------
* V_BE/R loop, 11.5 uA on vdda
* ------------------------------------------------------------------------------

* xq1 takes one PTAT unit and xmvf holds its V_BE across xr2. xmvn inverts qc
* so that the loop through xmvp and xmvf is negative.
xmvq   qc     pb     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xq1    qc     vbe    qe     vss   npn13G2       Nx=1
* 10 kohm of degeneration cuts the loop gain by five
xre    qe     vss    vss          rppd          w=0.5u  l=19u
xmvn   pv     qc     vss    vss   sg13_hv_nmos  w=10u   l=1u     ng=1
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u
xmvp   pv     pv     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xmvf   vbe    pv     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u

* 262 squares of rppd, 0.82 V over 70 kohm at tt
xr2    vbe    vss    vss          rppd          w=0.5u  l=131u

* 0.94 pF makes qc the dominant pole. At 0.34 pF the loop rang for 150 ns
* after en and ibias_dco overshot by 48% at fast.
xcqc   qc     vss                 cap_cmim      w=25u   l=25u

* ------------------------------------------------------------------------------
* DCO output, 200 uA from vdda
* ------------------------------------------------------------------------------

* Six PTAT units and twelve V_BE/R units cancel their slopes, +0.028 and
* -0.014 uA/K a unit. Vdsat near 0.3 V leaves 0.4 V of margin with the pin
* at 1.0 V and vdda at 1.71 V.
xmdcop ibias_dco  pb  vdda  vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1  m=6
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xmdcov ibias_dco  pv  vdda  vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1  m=12
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u

* ------------------------------------------------------------------------------
* Divider and converter outputs, 100 uA each from vdd
* ------------------------------------------------------------------------------

* The same mix at a sixth of the scale, 33 uA. The current goes as 1/R of
* rppd and the CML loads are rppd, so the CML swing holds over process and
* temperature.
xmfp   nf     pb     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xmfv   nf     pv     vdda   vdda  sg13_hv_pmos  w=2.5u  l=0.45u  ng=1  m=2
+      ad=0.85p  as=0.85p  pd=5.68u   ps=5.68u
xmfn   nf     nf     vss    vss   sg13_hv_nmos  w=10u   l=1u     ng=1  m=4
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* Copy of xmfn into the vdd branch. It is hv because its gate sits on vdda nodes.
xmnc   pc     nf     vss    vss   sg13_hv_nmos  w=10u   l=1u     ng=1  m=4
+      ad=3.4p   as=3.4p   pd=20.68u  ps=20.68u

* gm/ID 9.5 at 3.3 uA/um (gmid_sg13_lv_pmos.txt), Vdsat near 0.2 V against
* 0.34 V of headroom with the pin at 0.8 V
xmpc   pc     pc     vdd    vdd   sg13_lv_pmos  w=3u    l=0.5u   ng=1  m=3
+      ad=1.02p  as=1.02p  pd=6.68u   ps=6.68u
xmcml  ibias_cml   pc  vdd  vdd   sg13_lv_pmos  w=3u    l=0.5u   ng=1  m=9
+      ad=1.02p  as=1.02p  pd=6.68u   ps=6.68u
xmconv ibias_conv  pc  vdd  vdd   sg13_lv_pmos  w=3u    l=0.5u   ng=1  m=9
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
xmoffv pv     enh    vdda   vdda  sg13_hv_pmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmoffn nb     enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmoffq qc     enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmofff nf     enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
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
xmsn   su     nb     vss    vss   sg13_hv_nmos  w=4u    l=1u     ng=1  m=4
+      ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
xmsd   su     enb    vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmsi   pb     su     nb     vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

.ends bias_gen
