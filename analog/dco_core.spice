* ==============================================================================
* dco_core.spice    npn13G2 transformer-feedback pair with RC base network
* ==============================================================================

.subckt dco_core tankp tankn secp secn ctp cts en ibias vdda vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* Nx=2 carries 1.9 mA mean and 3.8 mA peak, near peak ft of 337 GHz at
* 4.5 mA (npn13g2_ft.txt)
xq1    tankp  basep  tail  vss  npn13G2  Nx=2
xq2    tankn  basen  tail  vss  npn13G2  Nx=2

* ------------------------------------------------------------------------------
* Tank damping
* ------------------------------------------------------------------------------

* About 830 ohm differential. With the fine bank's 2 kohm gate bias it
* brings the tank from the coil's 442 ohm to about 250 ohm at 4.0 GHz, an
* estimated 2.5 dB of phase noise. Without it the amplitude at mid-code ran
* from 0.30 V (slow) to 0.53 V (fast) and grows with f squared across the
* band, past the V_CE and V_BC limits. rppd also falls at the fast corner,
* where the coil Q rises.
xrdamp tankp  tankn  vss  rppd  w=1u  l=2.95u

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

* cts is a V_BE multiplier, 1.68 V_BE of xqvm above biasx, so that it
* follows the V_BE of the pair and the tail over temperature and process.
* The tail's forward V_BC then sits at +0.10 V (slow) to +0.22 V (fast) at
* the operating point, where a fixed 0.82 vdda gave +0.45 V at slow and cold.
* At 1.71 V and -40 C the multiplier runs short of headroom and the tail
* still reaches +0.34 V. xrtop is 2.3 kohm and passes about 130 uA at tt.
xrtop  vdda   cts    vss  rhigh  w=2u  l=3u

* Nx=1, with 24 and 36 kohm setting the ratio at about 20 uA in the string
xqvm   cts    vmul   biasx  vss  npn13G2  Nx=1
xrvm1  cts    vmul   vss  rhigh  w=0.5u  l=7.4u
xrvm2  vmul   biasx  vss  rhigh  w=0.5u  l=11u

* en switch, hv because biasx reaches vdda when off. Note that it drops
* 0.13 V (fast) to 0.33 V (slow) at the multiplier's 130 uA, and that drop
* is part of the cts level.
xmen   biasx  en     vss  vss    sg13_hv_nmos  w=4u  l=0.45u  ng=1
+      ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* 2.4 pF holds cts against the 2f common-mode current of the secondary
xccts  cts    vss    cap_cmim  w=40u  l=40u

* ------------------------------------------------------------------------------
* Tail mirror, 200 uA in and about 4 mA out
* ------------------------------------------------------------------------------

* 0.2 mA per Nx in every device, V_BE 0.80 V at 27 C (npn13g2_vbe.txt). The
* ratio is 21 so that base current leaves about 3.75 mA in the tail.
* No emitter degeneration: it would lift the mirror base line and push the
* tail devices' V_BC past +0.3 V at the troughs of the 2f tail ripple.
xqref  ibias  ibias  vss    vss  npn13G2  Nx=1
xqt1   tail   ibias  vss    vss  npn13G2  Nx=7
xqt2   tail   ibias  vss    vss  npn13G2  Nx=7
xqt3   tail   ibias  vss    vss  npn13G2  Nx=7

* 1.35 pF holds the mirror base line against the 2f tail ripple that C_BC
* couples in
xcbias ibias  vss    cap_cmim  w=30u  l=30u

* Disabled, biasx floats up to vdda and this device pulls the mirror base
* line low. It is hv because its gate sees the full vdda, and W=2u (156 uA/um
* at 1.8 V) sinks the 200 uA reference well under one V_BE.
xmoff  ibias  biasx  vss    vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1
+      ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

.ends dco_core
