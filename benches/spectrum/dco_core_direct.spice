* ==============================================================================
* dco_core_direct.spice    dco_core without its RC base network, comparison only
* ==============================================================================
* Not IP. The tank spectrum bench compares this core with dco_core. Each base
* is driven straight from the opposite end of the secondary, and the cts bias
* reaches the bases through the secondary's centre tap. Every other device is
* the same as in dco_core.

.subckt dco_core_direct tankp tankn secp secn ctp cts en ibias vdda vss

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

xq1    tankp  basep  tail  vss  npn13G2  Nx=2
xq2    tankn  basen  tail  vss  npn13G2  Nx=2

* ------------------------------------------------------------------------------
* Tank damping
* ------------------------------------------------------------------------------

xrdamp tankp  tankn  vss  rppd  w=1u  l=2.95u

* ------------------------------------------------------------------------------
* Base drive, no coupling capacitor and no rhigh
* ------------------------------------------------------------------------------

xrsp   secn   basep  vss  rppd  w=1u  l=0.7u
xrsn   secp   basen  vss  rppd  w=1u  l=0.7u

* ------------------------------------------------------------------------------
* Base bias at the secondary centre tap
* ------------------------------------------------------------------------------

xrtop  vdda   cts    vss  rhigh  w=2u  l=3u
xqvm   cts    vmul   biasx  vss  npn13G2  Nx=1
xrvm1  cts    vmul   vss  rhigh  w=0.5u  l=7.4u
xrvm2  vmul   biasx  vss  rhigh  w=0.5u  l=11u
xmen   biasx  en     vss  vss    sg13_hv_nmos  w=4u  l=0.45u  ng=1
+      ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xccts  cts    vss    cap_cmim  w=40u  l=40u

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

xqref  ibias  ibias  vss    vss  npn13G2  Nx=1
xqt1   tail   ibias  vss    vss  npn13G2  Nx=7
xqt2   tail   ibias  vss    vss  npn13G2  Nx=7
xqt3   tail   ibias  vss    vss  npn13G2  Nx=7
xcbias ibias  vss    cap_cmim  w=30u  l=30u
xmoff  ibias  biasx  vss    vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1
+      ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

.ends dco_core_direct
