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
* Base drive, no coupling capacitor and no rhigh
* ------------------------------------------------------------------------------

xrsp   secn   basep  vss  rppd  w=1u  l=0.7u
xrsn   secp   basen  vss  rppd  w=1u  l=0.7u

* ------------------------------------------------------------------------------
* Base bias at the secondary centre tap
* ------------------------------------------------------------------------------

xrtop  ctop   cts    vss  rhigh  w=2u  l=3u
xrx    cts    mtop   vss  rhigh  w=2u  l=3.5u
xqvm   mtop   vmul   vss    vss  npn13G2  Nx=1
xrvm1  mtop   vmul   vss  rhigh  w=0.5u  l=7.4u
xrvm2  vmul   vss    vss  rhigh  w=0.5u  l=11u
xmen   ctop   enp    vdda   vdda  sg13_hv_pmos  w=8u  l=0.45u  ng=2
+      ad=1.36p  as=2.72p  pd=8.68u  ps=17.36u
xmenn  enp    en     vss    vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1
+      ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xrenp  vdda   enp    vss  rhigh  w=0.5u  l=60u
xccts  cts    vss    cap_cmim  w=40u  l=40u

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

xqref  ibias  ibias  vss    vss  npn13G2  Nx=1
xqt1   tail   ibias  vss    vss  npn13G2  Nx=7
xqt2   tail   ibias  vss    vss  npn13G2  Nx=7
xqt3   tail   ibias  vss    vss  npn13G2  Nx=7
xcbias ibias  vss    cap_cmim  w=30u  l=30u
xmoff  ibias  enp    vss    vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1
+      ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

.ends dco_core_direct
