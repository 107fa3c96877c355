* ==============================================================================
* tail_dac.spice    6-bit current DAC for the DCO tail reference
* ==============================================================================

.subckt tail_dac ibias_in amp0 amp1 amp2 amp3 amp4 amp5 en ibias_out vdda vdd vss

* ------------------------------------------------------------------------------
* Transfer
* ------------------------------------------------------------------------------

* ibias_out = ibias_in x 0.016 x (21 + code), 0.34 to 1.34 times bias_gen's
* flat current. The corners need 0.42 (fast, at the 4.0 GHz band) to 1.19
* (slow, at the top of the band), which lands near codes 5 and 53. The
* offset of 21 units keeps every step under 5% of the current, about 15 mV
* of tank amplitude, down to code 0. All weights are whole units of one
* device, so the DAC is monotonic by construction.

* ------------------------------------------------------------------------------
* Input mirror, 250 units
* ------------------------------------------------------------------------------

* 0.8 uA a unit at tt, moderate inversion. Units of 2 by 2 um held the
* steps' mismatch better (with 1 by 1 um, 3 of 20 samples at tt had a falling
* step), but with them the loop deck's operating point did not converge at
* tt, so the units stay 1 by 1 um. The diode's drain is
* taken through a device like the branch switches, at four units a finger,
* so that the diode and the branch drains sit near the same voltage. With
* the diode's drain on its gate the top code ran 7% low.
xmdrn  ibias_in  vdd       ndiode  vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=63
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmin   ndiode    ibias_in  vss     vss   sg13_hv_nmos  w=1u  l=1u     ng=1  m=250
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------------
* Branches
* ------------------------------------------------------------------------------

* fixed offset of 21 units, behind an always-on switch like the others
xmoff  noff   ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=21
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmso   sumx   vdd    noff  vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=5
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* binary units, each behind its own switch
xmb0   nb0    ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmb1   nb1    ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=2
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmb2   nb2    ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=4
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmb3   nb3    ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=8
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmb4   nb4    ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=16
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmb5   nb5    ibias_in  vss   vss   sg13_hv_nmos  w=1u  l=1u  ng=1  m=32
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* The code lines come straight from the 1.2 V logic, and a 1.14 V gate turns
* the hv switches on without a level shifter. They take at most four units a
* finger, so that every branch drain sits near the input diode's.
xms0   sumx   amp0   nb0   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xms1   sumx   amp1   nb1   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xms2   sumx   amp2   nb2   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xms3   sumx   amp3   nb3   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=2
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xms4   sumx   amp4   nb4   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=4
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xms5   sumx   amp5   nb5   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=8
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------------
* Enable and output mirror, 1 to 4 on vdda
* ------------------------------------------------------------------------------

* en breaks the sum, so a disabled DAC draws nothing from vdda
xmen   sum    en     sumx  vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  m=20
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* 8 units in the diode hold its |V_GS| near 1.0 V at the top code, so its
* drain stays within about 0.1 V of the output's at dco_core's reference
* diode over the codes
xmpd   sum        sum  vdda  vdda  sg13_hv_pmos  w=4u  l=1u  ng=1  m=8
+      ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xmpo   ibias_out  sum  vdda  vdda  sg13_hv_pmos  w=4u  l=1u  ng=1  m=32
+      ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* 0.5 pF filters the diode's noise, a pole of a few ns against the 128 ns
* between code steps
xcsum  sum    vdda   cap_cmim  w=18u  l=18u

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------

* en inverter on vdd
xmei   enb    en     vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
+      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xmein  enb    en     vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+      ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u

* Level shifter to vdda. The mirror's gate must be pulled up when disabled,
* because xcsum holds it on long after the sum is broken.
xmls1  enhb   en     vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmls2  enh    enb    vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xmls3  enhb   enh    vdda  vdda  sg13_hv_pmos  w=0.3u  l=0.45u  ng=1
+      ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
xmls4  enh    enhb   vdda  vdda  sg13_hv_pmos  w=0.3u  l=0.45u  ng=1
+      ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
xmoffp sum    enh    vdda  vdda  sg13_hv_pmos  w=4u    l=0.45u  ng=1
+      ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* output pulled to vss, which also holds dco_core's tail off
xmpull ibias_out  enb  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

.ends tail_dac
