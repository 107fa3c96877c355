* ==============================================================================
* dco_core.spice    npn13G2 transformer-feedback pair with RC base network
* ==============================================================================

.subckt dco_core tankp tankn secp secn ctp cts en ibias vdda vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* Nx=2 carries 1.4 mA mean and 2.9 mA peak at tt's calibrated current, below
* peak ft of 337 GHz at 4.5 mA (npn13g2_ft.txt)
xq1    tankp  basep  tail  vss  npn13G2  Nx=2
xq2    tankn  basen  tail  vss  npn13G2  Nx=2

* ------------------------------------------------------------------------------
* RC base network
* ------------------------------------------------------------------------------

* Each base is AC-coupled to the opposite end of the secondary and held at
* the cts bias through rhigh, in place of the original's 80 Mohm off-chip
* resistor. The corner 1/(2 pi R C) near 40 MHz keeps low-frequency bias
* noise off the bases. R is 4 kohm because the base current (about 8 uA)
* must drop under 40 mV.
xcbp   secn   coupp  cap_cmim  w=25u  l=25u
xcbn   secp   coupn  cap_cmim  w=25u  l=25u
xrbp   cts    coupp  vss  rhigh  w=0.5u  l=1.3u
xrbn   cts    coupn  vss  rhigh  w=0.5u  l=1.3u

* Base stoppers, about 250 ohm. The secondary inductance in the base and the
* tail capacitance at the emitters oscillate near 50 GHz with less.
xrsp   coupp  basep  vss  rppd  w=1u  l=0.7u
xrsn   coupn  basen  vss  rppd  w=1u  l=0.7u

* ------------------------------------------------------------------------------
* Base bias at the secondary centre tap
* ------------------------------------------------------------------------------

* cts is 1.67 V_BE of xqvm at mtop, lifted by xrx, which carries the
* multiplier's feed. xrx against xrtop puts part of vdda into cts, so the
* pair's collectors and bases move together with the supply, while the V_BE
* term follows the tail and pair over temperature. With 0.275 V of tank
* amplitude at coarse 32 fine 128, the tail's forward V_BC is 0.25 V (slow)
* to 0.12 V (fast), and the pair's is under 0.24 V at coarse 0 fine 0. At
* slow and cold the tail reaches 0.29 V. A fixed 0.82 vdda gave 0.45 V there.
xrtop  ctop   cts    vss  rhigh  w=2u  l=3u
xrx    cts    mtop   vss  rhigh  w=2u  l=3.5u

* Nx=1, with 24 and 36 kohm setting the ratio at about 20 uA in the string
xqvm   mtop   vmul   vss    vss  npn13G2  Nx=1
xrvm1  mtop   vmul   vss  rhigh  w=0.5u  l=7.4u
xrvm2  vmul   vss    vss  rhigh  w=0.5u  l=11u

* en switch in the feed, where its drop only trims the feed current. In the
* multiplier's return it dropped 0.08 to 0.44 V and moved cts off its V_BE
* tracking. W=8u keeps the drop under 20 mV at 150 uA.
xmen   ctop   enp    vdda   vdda  sg13_hv_pmos  w=8u  l=0.45u  ng=2
+      ad=1.36p  as=2.72p  pd=8.68u  ps=17.36u

* enp is en turned over at vdda: xmenn pulls it low when en is high, and
* 200 kohm lifts it to vdda when en is low, for 9 uA while enabled
xmenn  enp    en     vss    vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xrenp  vdda   enp    vss  rhigh  w=0.5u  l=60u

* 2.4 pF holds cts against the 2f common-mode current of the secondary
xccts  cts    vss    cap_cmim  w=40u  l=40u

* ------------------------------------------------------------------------------
* Tail mirror, 110 to 190 uA in from tail_dac, 2.3 to 4 mA out
* ------------------------------------------------------------------------------

* 0.14 mA per Nx at tt's calibrated 135 uA, V_BE 0.79 V at 27 C
* (npn13g2_vbe.txt). The ratio is 21, so the reference stays under 0.25 mA
* at every corner.
* No emitter degeneration: it would lift the mirror base line and push the
* tail devices' V_BC past +0.3 V at the troughs of the 2f tail ripple.
xqref  ibias  ibias  vss    vss  npn13G2  Nx=1
xqt1   tail   ibias  vss    vss  npn13G2  Nx=7
xqt2   tail   ibias  vss    vss  npn13G2  Nx=7
xqt3   tail   ibias  vss    vss  npn13G2  Nx=7

* 1.35 pF holds the mirror base line against the 2f tail ripple that C_BC
* couples in
xcbias ibias  vss    cap_cmim  w=30u  l=30u

* Disabled, enp is at vdda and this device pulls the mirror base line low.
* It is hv because its gate sees the full vdda, and W=2u (156 uA/um at 1.8 V)
* sinks a full-scale reference well under one V_BE.
xmoff  ibias  enp    vss    vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1
+      ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

.ends dco_core
