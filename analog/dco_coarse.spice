* ==============================================================================
* dco_coarse.spice    6-bit binary switched MIM bank of the DCO
* ==============================================================================

.subckt dco_coarse tankp tankn c0 c1 c2 c3 c4 c5 vdd vss

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------

* 0.64 pF places code 0 near 4.42 GHz at tt
xcfix   tankp   tankn   cap_cmim  w=20.6u  l=20.6u

* ------------------------------------------------------------------------------
* Off-state plate bias
* ------------------------------------------------------------------------------

* The plates of an off bit rest at vdd/2, so the tank swing coupled through
* the MIM keeps every switch terminal pair under 1.0 V.
xrmidt  vdd     vmid    vss  rhigh  w=0.5u  l=20u
xrmidb  vmid    vss     vss  rhigh  w=0.5u  l=20u
xcmid   vmid    vss     cap_cmim  w=20u  l=20u

* ------------------------------------------------------------------------------
* Bit 0, weight 1
* ------------------------------------------------------------------------------

* LSB of 15.4 fF a side steps about 13 MHz. The switch has Ron 655 ohm um
* and Coff 0.58 fF/um at L=0.13u, so 2.75 fF of MIM per um gives Q near 40
* with the off plate at 17% of the MIM (ac at 4.0 GHz, whole bank Q 39).
* Plate bias about 90 kohm, which holds an off bit near Q 40 as well. The
* rail drivers are minimum size because they carry no DC current.
xcp0    tankp     platep0 cap_cmim  w=3.15u  l=3.15u
xcn0    tankn     platen0 cap_cmim  w=3.15u  l=3.15u
xms0    platep0   c0        platen0   vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2
+        ad=1.12p  as=1.12p  pd=8.4u  ps=8.4u
xrp0    platep0   rail0     vss  rhigh  w=0.5u  l=30u
xrn0    platen0   rail0     vss  rhigh  w=0.5u  l=30u
xmrp0   rail0     c0        vmid    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmrn0   rail0     c0        vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* Bit 1, weight 2
* ------------------------------------------------------------------------------

xcp1    tankp     platep1 cap_cmim  w=4.48u  l=4.48u
xcn1    tankn     platen1 cap_cmim  w=4.48u  l=4.48u
xms1    platep1   c1        platen1   vss  sg13_lv_nmos  w=11.2u  l=0.13u  ng=4
+        ad=2.24p  as=2.24p  pd=16.8u  ps=16.8u
xrp1    platep1   rail1     vss  rhigh  w=0.5u  l=30u
xrn1    platen1   rail1     vss  rhigh  w=0.5u  l=30u
xmrp1   rail1     c1        vmid    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmrn1   rail1     c1        vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* Bit 2, weight 4
* ------------------------------------------------------------------------------

xcp2    tankp     platep2 cap_cmim  w=6.36u  l=6.36u
xcn2    tankn     platen2 cap_cmim  w=6.36u  l=6.36u
xms2    platep2   c2        platen2   vss  sg13_lv_nmos  w=22.4u  l=0.13u  ng=8
+        ad=4.48p  as=4.48p  pd=33.6u  ps=33.6u
xrp2    platep2   rail2     vss  rhigh  w=0.5u  l=30u
xrn2    platen2   rail2     vss  rhigh  w=0.5u  l=30u
xmrp2   rail2     c2        vmid    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmrn2   rail2     c2        vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* Bit 3, weight 8
* ------------------------------------------------------------------------------

xcp3    tankp     platep3 cap_cmim  w=9.01u  l=9.01u
xcn3    tankn     platen3 cap_cmim  w=9.01u  l=9.01u
xms3    platep3   c3        platen3   vss  sg13_lv_nmos  w=44.8u  l=0.13u  ng=16
+        ad=8.96p  as=8.96p  pd=67.2u  ps=67.2u
xrp3    platep3   rail3     vss  rhigh  w=0.5u  l=30u
xrn3    platen3   rail3     vss  rhigh  w=0.5u  l=30u
xmrp3   rail3     c3        vmid    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmrn3   rail3     c3        vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* Bit 4, weight 16
* ------------------------------------------------------------------------------

xcp4    tankp     platep4 cap_cmim  w=12.76u  l=12.76u
xcn4    tankn     platen4 cap_cmim  w=12.76u  l=12.76u
xms4    platep4   c4        platen4   vss  sg13_lv_nmos  w=89.6u  l=0.13u  ng=32
+        ad=17.92p  as=17.92p  pd=134.4u  ps=134.4u
xrp4    platep4   rail4     vss  rhigh  w=0.5u  l=30u
xrn4    platen4   rail4     vss  rhigh  w=0.5u  l=30u
xmrp4   rail4     c4        vmid    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmrn4   rail4     c4        vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* Bit 5, weight 32
* ------------------------------------------------------------------------------

xcp5    tankp     platep5 cap_cmim  w=18.07u  l=18.07u
xcn5    tankn     platen5 cap_cmim  w=18.07u  l=18.07u
xms5    platep5   c5        platen5   vss  sg13_lv_nmos  w=179.2u  l=0.13u  ng=64
+        ad=35.84p  as=35.84p  pd=268.8u  ps=268.8u
xrp5    platep5   rail5     vss  rhigh  w=0.5u  l=30u
xrn5    platen5   rail5     vss  rhigh  w=0.5u  l=30u
xmrp5   rail5     c5        vmid    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmrn5   rail5     c5        vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
+        ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

.ends dco_coarse
