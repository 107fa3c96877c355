* ==============================================================================
* bbpd.spice    StrongARM bang-bang phase detector with retiming flop
* ==============================================================================

.subckt bbpd ref fb fbb early vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* The two inverters delay fb and fbb by about the comparator aperture (55 ps
* at tt), so the decision balances near a zero skew at the ports.
xb1p  fa    fb    vdd   vdd  sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 7 fF port load with the wire stays near 12 fF
xb1n  fa    fb    vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xb2p  fi    fa    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ trims the offset, 2.0u moves it by -1.7 ps
xb2n  fi    fa    vss   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xb3p  fba   fbb   vdd   vdd  sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xb3n  fba   fbb   vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xb4p  fbi   fba   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xb4n  fbi   fba   vss   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xk1p  fi    fbi   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak cross-coupling, aligns fi and fbi within 3 ps
xk1n  fi    fbi   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk2p  fbi   fi    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2n  fbi   fi    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
xmt   tail  ref   vss   vss  sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ sets the aperture, long for 7 mV sigma Vt
xm1   dp    fi    tail  vss  sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sigma Vt 7.6 mV, under 0.3 ps per 10 mV
xm2   dn    fbi   tail  vss  sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3   oa    ob    dp    vss  sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.9 ps per 10 mV, area for 7 mV sigma
xm4   ob    oa    dn    vss  sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm5   oa    ob    vdd   vdd  sg13_lv_pmos w=1.0u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long to cut the 2 nm length mismatch
xm6   ob    oa    vdd   vdd  sg13_lv_pmos w=1.0u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm7   oa    ref   vdd   vdd  sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, conducts into the decision as ref rises
xm8   ob    ref   vdd   vdd  sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm9   dp    ref   vdd   vdd  sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm10  dn    ref   vdd   vdd  sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* The bridge lets the losing side discharge after its input has switched off.
* Without it oa and ob can hang mid-rail once fb and fbb have crossed.
xm11  dp    ref   dn    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
* The inverters give oa and ob the same load whatever the latch holds. A NAND
* latch on oa and ob loaded the side that would flip it more than the other,
* which held each decision for 4 ps of skew.
xia   sa    oa    vdd   vss  sg13g2_inv_1
xib   sb    ob    vdd   vss  sg13g2_inv_1
xs1   q     sb    qb    vdd  vss  sg13g2_nor2_1
xs2   qb    sa    q     vdd  vss  sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Retiming on the falling ref edge
* ------------------------------------------------------------------------------
xck   refn  ref   vdd   vss  sg13g2_inv_1
xff   early early_n refn q vdd vdd vss sg13g2_dfrbp_1

.ends bbpd
