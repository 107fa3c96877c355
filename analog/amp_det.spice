* ==============================================================================
* amp_det.spice    Tank peak detector with clocked two-level comparator
* ==============================================================================

.subckt amp_det tankp tankn clk en amp_hi amp_lo vdda vdd vss

* ------------------------------------------------------------------------------
* Peak detector
* ------------------------------------------------------------------------------

* Two npn13G2 followers rectify both tank sides into pk, which sits at
* vdda + A - V_BE less the conduction-angle loss. npn13G2 is used because the
* bases ride up to vdda + 0.5 V, and a follower has no body effect. Nx=1 keeps
* each tank side under 10 fF.
xqdp   vdda   tankp  pk     vss   npn13G2  Nx=1
xqdn   vdda   tankn  pk     vss   npn13G2  Nx=1

* 0.5 pF against the 9 uA sink (6 to 13 uA over the corners) droops more
* than 10 mV a ns, so a falling amplitude is followed within a reference
* cycle
xchold pk     vss    cap_cmim  w=18u  l=18u

* ------------------------------------------------------------------------------
* Threshold string
* ------------------------------------------------------------------------------

* The thresholds are a fraction of V_BE plus a V_BE difference, so that they
* hold over corners. xqm holds V_BE across xr2, so the drops from pk to tlo
* and thi are 0.2125 and 0.2606 V_BE, falling with temperature. The
* replicas below run about 40 and 60 times below the current density of the
* detector's peak conduction, which adds Ut ln(ratio), rising with
* temperature. The two cancel, with sums of 0.25 and 0.30 V. Only resistor
* ratios, device areas and mirror ratios enter, so neither the bias current
* nor the sheet resistance sets the thresholds.
xr1a   pk     tlo    vss   rhigh  w=1u    l=22.1u
xr1b   tlo    thi    vss   rhigh  w=1u    l=5u
xqm    pk     thi    em     vss   npn13G2  Nx=1
xr2    thi    em     vss   rhigh  w=1u    l=104u

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------

* Followers from vdda, the tank's centre tap, at 2 uA each (1.2 to 3.2 uA
* over the corners). Nx and the sink set each threshold's density ratio.
xqrl   vdda   vdda   repl   vss   npn13G2  Nx=2
xqrh   vdda   vdda   reph   vss   npn13G2  Nx=3

* Comparator inputs behind matched RC, so that the kickback of the clocked
* pair is common mode and the ripple of pk is filtered
xrrl   repl   inrl   vss   rhigh  w=0.5u  l=9u
xrrh   reph   inrh   vss   rhigh  w=0.5u  l=9u
xcrl   inrl   vss    cap_cmim  w=8u    l=8u
xcrh   inrh   vss    cap_cmim  w=8u    l=8u
xctl   tlo    vss    cap_cmim  w=8u    l=8u
xcth   thi    vss    cap_cmim  w=8u    l=8u

* ------------------------------------------------------------------------------
* Bias, 0.6 uA reference and its sinks
* ------------------------------------------------------------------------------

* A long hv PMOS from vdda sets a rough reference, 0.4 to 1.0 uA over the
* corners. Its spread moves the thresholds only through Ut ln(I) times 0.2.
xmbp   nbias  enhb   vdda   vdda  sg13_hv_pmos  w=0.3u  l=10u   ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmbn   nbias  nbias  vss    vss   sg13_hv_nmos  w=1u    l=2u    ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmbo   nbias  enb    vss    vss   sg13_hv_nmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* detector 16 units, replicas 3 each
xmsd   em     nbias  vss    vss   sg13_hv_nmos  w=1u    l=2u    ng=1  m=16
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmsl   repl   nbias  vss    vss   sg13_hv_nmos  w=1u    l=2u    ng=1  m=3
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmsh   reph   nbias  vss    vss   sg13_hv_nmos  w=1u    l=2u    ng=1  m=3
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* ------------------------------------------------------------------------------
* Enable and clock level shifters, vdd to vdda
* ------------------------------------------------------------------------------

* enb gates both output stages, whose falling outputs pulled a weaker
* inverter 75 mV below vss at fast
xmei   enb    en     vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmein  enb    en     vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xcenb  enb    vss    cap_cmim  w=2u    l=2u

xmel1  enhb   en     vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmel2  enh    enb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmel3  enhb   enh    vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmel4  enh    enhb   vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* clk inverter for the level shifter
xmgip  clkn   clk    vdd    vdd   sg13_lv_pmos  w=0.5u  l=0.13u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmgin  clkn   clk    vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* The level shifter's drains swing 1.8 V and kick clkn through the
* gate-drain capacitance. 6 fF holds it within 40 mV of the rails.
xcclkn clkn   vss    cap_cmim  w=2u    l=2u

* The pull-downs are three times the cross-coupled loads because their gates
* see only 1.14 V at the slow corner
xmcl1  ckhb   clk    vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmcl2  ckh    clkn   vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmcl3  ckhb   ckh    vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmcl4  ckh    ckhb   vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* The clock is gated by enh on vdda, so a disabled detector's comparators
* rest in precharge. Gated on vdd, the stacked gate's inner node was kicked
* 0.24 V below vss by en's edge, 1.44 V across a thin-oxide device.
xmnp1  clkhn  ckh    vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmnp2  clkhn  enh    vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmnn1  clkhn  ckh    clkx   vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmnn2  clkx   enh    vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* buffer onto both comparators
xmcbp  clkh   clkhn  vdda   vdda  sg13_hv_pmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmcbn  clkh   clkhn  vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------

* amp_lo: tlo above inrl, that is, amplitude above 0.25 V
xcmpl  tlo    inrl   clkh   amp_lo  enb  vdda  vdd  vss  amp_det_cmp
* amp_hi: thi above inrh, amplitude above 0.30 V
xcmph  thi    inrh   clkh   amp_hi  enb  vdda  vdd  vss  amp_det_cmp

.ends amp_det

* ==============================================================================
* StrongARM on vdda with its set-reset latch and output gate on vdd
* ==============================================================================

.subckt amp_det_cmp inp inn clkh out enb vdda vdd vss

* ------------------------------------------------------------------------------
* StrongARM, hv throughout
* ------------------------------------------------------------------------------

* The inputs sit at 1.0 to 1.3 V, which no thin-oxide gate may take, so the
* latch runs on vdda. The tail is starved, so that d1 and d2 fall over about
* 1 ns and the input's imbalance builds before o1 and o2 part. The pair's
* mismatch sets most of the thresholds' spread: over ten samples at tt they
* spread by about 11 mV sigma with a 2 by 0.5 um pair and about 6 mV with
* 8 by 1 um, for 20 uW more at fast.
xmt    tail   clkh   vss    vss   sg13_hv_nmos  w=0.5u  l=1u    ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xm1    d1     inp    tail   vss   sg13_hv_nmos  w=8u    l=1u    ng=1
+      ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xm2    d2     inn    tail   vss   sg13_hv_nmos  w=8u    l=1u    ng=1
+      ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
xm3    o1     o2     d1     vss   sg13_hv_nmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xm4    o2     o1     d2     vss   sg13_hv_nmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xm5    o1     o2     vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xm6    o2     o1     vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u

* precharge
xmp1   o1     clkh   vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmp2   o2     clkh   vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmp3   d1     clkh   vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmp4   d2     clkh   vdda   vdda  sg13_hv_pmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* ------------------------------------------------------------------------------
* Set and reset pulses on vdda
* ------------------------------------------------------------------------------

* Equal inverters on o1 and o2 give both nodes the same load in either state
* of the latch. With the latch's own gates on o1 and o2 the heavier side
* followed the stored state, and the comparator held its last decision
* against more than 10 mV.
xmip1  s1     o1     vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmin1  s1     o1     vss    vss   sg13_hv_nmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmip2  s2     o2     vdda   vdda  sg13_hv_pmos  w=0.5u  l=0.45u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmin2  s2     o2     vss    vss   sg13_hv_nmos  w=0.3u  l=0.45u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

* ------------------------------------------------------------------------------
* Set-reset latch on vdd
* ------------------------------------------------------------------------------

* Cross-coupled inverters with weak pull-ups, flipped by s1 or s2 through an
* hv pull-down whose gate takes the vdda swing. Inverters on vdd in place of
* the vdda ones gave s1 and s2 too little pull-up at slow and cold to reset
* the latch within a clock phase.
xmqp   q      qb     vdd    vdd   sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmqn   q      qb     vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmqbp  qb     q      vdd    vdd   sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
xmqbn  qb     q      vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
+      ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u

xmsn   qb     s1     vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmrn   q      s2     vss    vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u

* s1 and s2 swing 1.8 V and kick q and qb through the pull-downs' gate-drain
* capacitance. 18 fF a node holds the kick within 25 mV of the rails.
xcq    q      vss    cap_cmim  w=3.5u  l=3.5u
xcqb   qb     vss    cap_cmim  w=3.5u  l=3.5u
xwox   ox     vss    cparasitic c=0.5f

* ------------------------------------------------------------------------------
* Output, low while disabled
* ------------------------------------------------------------------------------

* enb's pmos sits at vdd, so that only the small pull-down couples its edge
* into out
xmop2  ox     enb    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmop1  out    qb     ox     vdd   sg13_lv_pmos  w=1u    l=0.13u ng=1
+      ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xmon1  out    qb     vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xmon2  out    enb    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1
+      ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u

.ends amp_det_cmp
