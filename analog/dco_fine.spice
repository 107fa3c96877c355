* ==============================================================================
* dco_fine.spice    8-bit switched MOS capacitor bank of the DCO
* ==============================================================================

.subckt dco_fine tankp tankn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss

* ------------------------------------------------------------------------------
* Coupling and gate bias
* ------------------------------------------------------------------------------

* The tank sits at vdda, so the thin-oxide gates hang behind one MIM per side
* and rest at 2/3 vdd. A unit is on (inverted) with its drain and source at
* vss and off (depleted) at vdd. The gate swings about 0.3 V, so an on unit
* stays in strong inversion. At a vdd/2 bias the swing reached weak
* inversion, and the channel resistance cut the tank amplitude by a third.
* The 2 pF MIM is ten times the bank's gate capacitance, so the divider
* keeps about 85% of each unit's step.
xcgp    tankp   gatep   cap_cmim  w=36.5u  l=36.5u
xcgn    tankn   gaten   cap_cmim  w=36.5u  l=36.5u

* A code step kicks the gate nodes through the units' gate capacitance, and
* the gate bias then relaxes with R times 2 pF. At 54 kohm that took 110 ns
* and the DCO kept a slow memory of past codes, which the loop integrator
* chased. 5.4 kohm settles in about 11 ns for 2% less tank amplitude.
xrgp    gatep   vgate   vss  rhigh  w=0.5u  l=2u
xrgn    gaten   vgate   vss  rhigh  w=0.5u  l=2u
xrvt    vdd     vgate   vss  rhigh  w=0.5u  l=10u
xrvb    vgate   vss     vss  rhigh  w=0.5u  l=20u
xcvg    vgate   vss     cap_cmim  w=20u  l=20u

* ------------------------------------------------------------------------------
* Binary LSBs
* ------------------------------------------------------------------------------

* Unit W=0.37u L=0.13u swings 0.6 fF/um small-signal, about 0.2 fF a side
* after the MIM divider, near 200 kHz at 4.0 GHz

xinv0   lsb0    f0      vdd  vss  sg13g2_inv_1
xinv1   lsb1    f1      vdd  vss  sg13g2_inv_1
xinv2   lsb2    f2      vdd  vss  sg13g2_inv_1
xinv3   lsb3    f3      vdd  vss  sg13g2_inv_1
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
* Thermometer decoder, f7..f4 to unit drives
* ------------------------------------------------------------------------------

* high3_j is asserted when f7 f6 f5 >= j; unit j is on when f7..f4 >= j and
* its drive unit_j is then low
xor76   high2_1 f7      f6      vdd  vss  sg13g2_or2_1
xand76  high2_3 f7      f6      vdd  vss  sg13g2_and2_1
xor765  high3_1 high2_1 f5      vdd  vss  sg13g2_or2_1
xao3    high3_3 high2_1 f5      f7   vdd  vss  sg13g2_a21o_1
xao5    high3_5 f7      f5      high2_3  vdd  vss  sg13g2_a21o_1
xand765 high3_7 high2_3 f5      vdd  vss  sg13g2_and2_1

xdec1   unit1   high3_1 f4      vdd  vss  sg13g2_nor2_1
xdec2   unit2   high3_1 vdd     vss  sg13g2_inv_1
xdec3   unit3   high3_1 f4      high2_1  vdd  vss  sg13g2_a21oi_1
xdec4   unit4   high2_1 vdd     vss  sg13g2_inv_1
xdec5   unit5   high2_1 f4      high3_3  vdd  vss  sg13g2_a21oi_1
xdec6   unit6   high3_3 vdd     vss  sg13g2_inv_1
xdec7   unit7   high3_3 f4      f7       vdd  vss  sg13g2_a21oi_1
xdec8   unit8   f7      vdd     vss  sg13g2_inv_1
xdec9   unit9   f7      f4      high3_5  vdd  vss  sg13g2_a21oi_1
xdec10  unit10  high3_5 vdd     vss  sg13g2_inv_1
xdec11  unit11  high3_5 f4      high2_3  vdd  vss  sg13g2_a21oi_1
xdec12  unit12  high2_3 vdd     vss  sg13g2_inv_1
xdec13  unit13  high2_3 f4      high3_7  vdd  vss  sg13g2_a21oi_1
xdec14  unit14  high3_7 vdd     vss  sg13g2_inv_1
xdec15  unit15  high3_7 f4      vdd  vss  sg13g2_nand2_1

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

* A fast edge on f0..f7 couples through the cells' C_GD and pushes a lightly
* loaded net 50 to 80 mV past a rail, enough to put 1.34 V across a decoder
* cell at the fast corner. Each drive and decoder net carries 6 fF, which
* brings that to 1.325 V. More load slows the decoder, which already takes
* up to 0.9 ns to settle a code at the slow corner.
xcehigh2_1 high2_1 vss  cap_cmim  w=2u  l=2u
xcehigh2_3 high2_3 vss  cap_cmim  w=2u  l=2u
xcehigh3_1 high3_1 vss  cap_cmim  w=2u  l=2u
xcehigh3_3 high3_3 vss  cap_cmim  w=2u  l=2u
xcehigh3_5 high3_5 vss  cap_cmim  w=2u  l=2u
xcehigh3_7 high3_7 vss  cap_cmim  w=2u  l=2u
xcelsb0    lsb0    vss  cap_cmim  w=2u  l=2u
xcelsb1    lsb1    vss  cap_cmim  w=2u  l=2u
xcelsb2    lsb2    vss  cap_cmim  w=2u  l=2u
xcelsb3    lsb3    vss  cap_cmim  w=2u  l=2u
xceunit1   unit1   vss  cap_cmim  w=2u  l=2u
xceunit2   unit2   vss  cap_cmim  w=2u  l=2u
xceunit3   unit3   vss  cap_cmim  w=2u  l=2u
xceunit4   unit4   vss  cap_cmim  w=2u  l=2u
xceunit5   unit5   vss  cap_cmim  w=2u  l=2u
xceunit6   unit6   vss  cap_cmim  w=2u  l=2u
xceunit7   unit7   vss  cap_cmim  w=2u  l=2u
xceunit8   unit8   vss  cap_cmim  w=2u  l=2u
xceunit9   unit9   vss  cap_cmim  w=2u  l=2u
xceunit10  unit10  vss  cap_cmim  w=2u  l=2u
xceunit11  unit11  vss  cap_cmim  w=2u  l=2u
xceunit12  unit12  vss  cap_cmim  w=2u  l=2u
xceunit13  unit13  vss  cap_cmim  w=2u  l=2u
xceunit14  unit14  vss  cap_cmim  w=2u  l=2u
xceunit15  unit15  vss  cap_cmim  w=2u  l=2u

* wire loads, about 30 um of Metal2 across the varactor array
xwlsb0    lsb0    vss  cparasitic c=3f
xwlsb1    lsb1    vss  cparasitic c=3f
xwlsb2    lsb2    vss  cparasitic c=3f
xwlsb3    lsb3    vss  cparasitic c=3f
xwunit1   unit1   vss  cparasitic c=3f
xwunit2   unit2   vss  cparasitic c=3f
xwunit3   unit3   vss  cparasitic c=3f
xwunit4   unit4   vss  cparasitic c=3f
xwunit5   unit5   vss  cparasitic c=3f
xwunit6   unit6   vss  cparasitic c=3f
xwunit7   unit7   vss  cparasitic c=3f
xwunit8   unit8   vss  cparasitic c=3f
xwunit9   unit9   vss  cparasitic c=3f
xwunit10  unit10  vss  cparasitic c=3f
xwunit11  unit11  vss  cparasitic c=3f
xwunit12  unit12  vss  cparasitic c=3f
xwunit13  unit13  vss  cparasitic c=3f
xwunit14  unit14  vss  cparasitic c=3f
xwunit15  unit15  vss  cparasitic c=3f

.ends dco_fine
