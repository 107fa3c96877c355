* ==============================================================================
* dco_fine.spice    8-bit switched MOS capacitor bank of the DCO
* ==============================================================================

.subckt dco_fine tankp tankn fl0 fl1 fl2 fl3
+ fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 fu15 vdd vss

* ------------------------------------------------------------------------------
* Coupling and gate bias
* ------------------------------------------------------------------------------

* The tank sits at vdda, so the thin-oxide gates hang behind one MIM per side
* and rest at 2/3 vdd. A unit is on (inverted) with its drain and source at
* vss and off (depleted) at vdd, and an on unit stays in strong inversion over
* the 0.3 V gate swing. The 2 pF MIM is ten times the bank's gate
* capacitance, so the divider keeps about 85% of each unit's step.
xcgp    tankp   gatep   cap_cmim  w=36.5u  l=36.5u
xcgn    tankn   gaten   cap_cmim  w=36.5u  l=36.5u

* A code step kicks both gate nodes the same way through the units' gate
* capacitance, and the kick then relaxes through Rg/2 plus the divider's
* Thevenin resistance into the 4.6 pF of both nodes. 1.0 kohm Rg and a
* 0.6 kohm divider give about 5 ns. Rg also loads the tank by 2 kohm
* differential, which dco_core counts in its damping. They stay rhigh,
* because rppd damped the tank less when hot and raised the pair's V_BC.
xrgp    gatep   vgate   vss  rhigh  w=1u  l=0.55u
xrgn    gaten   vgate   vss  rhigh  w=1u  l=0.55u

* 0.86 and 1.8 kohm, 450 uA from vdd
xrvt    vdd     vgate   vss  rhigh  w=2u  l=1.1u
xrvb    vgate   vss     vss  rhigh  w=2u  l=2.35u
xcvg    vgate   vss     cap_cmim  w=20u  l=20u

* ------------------------------------------------------------------------------
* Line inverters
* ------------------------------------------------------------------------------

* A line high drives its units' drain and source low and turns them on
xil0    lsb0     fl0     vdd  vss  sg13g2_inv_1
xil1    lsb1     fl1     vdd  vss  sg13g2_inv_1
xil2    lsb2     fl2     vdd  vss  sg13g2_inv_1
xil3    lsb3     fl3     vdd  vss  sg13g2_inv_1
xiu1    unit1    fu1     vdd  vss  sg13g2_inv_1
xiu2    unit2    fu2     vdd  vss  sg13g2_inv_1
xiu3    unit3    fu3     vdd  vss  sg13g2_inv_1
xiu4    unit4    fu4     vdd  vss  sg13g2_inv_1
xiu5    unit5    fu5     vdd  vss  sg13g2_inv_1
xiu6    unit6    fu6     vdd  vss  sg13g2_inv_1
xiu7    unit7    fu7     vdd  vss  sg13g2_inv_1
xiu8    unit8    fu8     vdd  vss  sg13g2_inv_1
xiu9    unit9    fu9     vdd  vss  sg13g2_inv_1
xiu10   unit10   fu10    vdd  vss  sg13g2_inv_1
xiu11   unit11   fu11    vdd  vss  sg13g2_inv_1
xiu12   unit12   fu12    vdd  vss  sg13g2_inv_1
xiu13   unit13   fu13    vdd  vss  sg13g2_inv_1
xiu14   unit14   fu14    vdd  vss  sg13g2_inv_1
xiu15   unit15   fu15    vdd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Binary LSBs
* ------------------------------------------------------------------------------

* Unit W=0.37u L=0.13u swings 0.6 fF/um small-signal, about 0.2 fF a side
* after the MIM divider, near 200 kHz at 4.0 GHz
xvp0    lsb0    gatep   lsb0    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=1
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvn0    lsb0    gaten   lsb0    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=1
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvp1    lsb1    gatep   lsb1    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=2
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvn1    lsb1    gaten   lsb1    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=2
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvp2    lsb2    gatep   lsb2    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=4
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvn2    lsb2    gaten   lsb2    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=4
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvp3    lsb3    gatep   lsb3    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=8
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xvn3    lsb3    gaten   lsb3    vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=8
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u

* ------------------------------------------------------------------------------
* Unary units, 16 LSB each
* ------------------------------------------------------------------------------

xup1    unit1   gatep   unit1   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun1    unit1   gaten   unit1   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup2    unit2   gatep   unit2   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun2    unit2   gaten   unit2   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup3    unit3   gatep   unit3   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun3    unit3   gaten   unit3   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup4    unit4   gatep   unit4   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun4    unit4   gaten   unit4   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup5    unit5   gatep   unit5   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun5    unit5   gaten   unit5   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup6    unit6   gatep   unit6   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun6    unit6   gaten   unit6   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup7    unit7   gatep   unit7   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun7    unit7   gaten   unit7   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup8    unit8   gatep   unit8   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun8    unit8   gaten   unit8   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup9    unit9   gatep   unit9   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun9    unit9   gaten   unit9   vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup10   unit10  gatep   unit10  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun10   unit10  gaten   unit10  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup11   unit11  gatep   unit11  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun11   unit11  gaten   unit11  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup12   unit12  gatep   unit12  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun12   unit12  gaten   unit12  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup13   unit13  gatep   unit13  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun13   unit13  gaten   unit13  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup14   unit14  gatep   unit14  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun14   unit14  gaten   unit14  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xup15   unit15  gatep   unit15  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u
xun15   unit15  gaten   unit15  vss  sg13_lv_nmos  w=0.37u  l=0.13u  ng=1  m=16
+        ad=0.126p  as=0.126p  pd=1.42u  ps=1.42u

* ------------------------------------------------------------------------------
* Drive loads
* ------------------------------------------------------------------------------

* A fast edge on a line couples through the inverter's C_GD and pushes its
* lightly loaded output past a rail. The four binary nets carry 6 fF each
* to hold that under the thin-oxide limit at the fast corner.
xcelsb0  lsb0    vss  cap_cmim  w=2u  l=2u
xcelsb1  lsb1    vss  cap_cmim  w=2u  l=2u
xcelsb2  lsb2    vss  cap_cmim  w=2u  l=2u
xcelsb3  lsb3    vss  cap_cmim  w=2u  l=2u

* wire loads, about 30 um of Metal2 across the varactor array
xwlsb0     lsb0     vss  cparasitic c=3f
xwlsb1     lsb1     vss  cparasitic c=3f
xwlsb2     lsb2     vss  cparasitic c=3f
xwlsb3     lsb3     vss  cparasitic c=3f
xwunit1    unit1    vss  cparasitic c=3f
xwunit2    unit2    vss  cparasitic c=3f
xwunit3    unit3    vss  cparasitic c=3f
xwunit4    unit4    vss  cparasitic c=3f
xwunit5    unit5    vss  cparasitic c=3f
xwunit6    unit6    vss  cparasitic c=3f
xwunit7    unit7    vss  cparasitic c=3f
xwunit8    unit8    vss  cparasitic c=3f
xwunit9    unit9    vss  cparasitic c=3f
xwunit10   unit10   vss  cparasitic c=3f
xwunit11   unit11   vss  cparasitic c=3f
xwunit12   unit12   vss  cparasitic c=3f
xwunit13   unit13   vss  cparasitic c=3f
xwunit14   unit14   vss  cparasitic c=3f
xwunit15   unit15   vss  cparasitic c=3f

.ends dco_fine
