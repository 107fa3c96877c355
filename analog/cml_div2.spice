* ==============================================================================
* cml_div2.spice    CML divide-by-two, AC-coupled input
* ==============================================================================

.subckt cml_div2 inp inn outp outn ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The clock pairs have no tail. Their gates sit at the Vgs of this replica, so
* each clock device carries 5.7 times ibias at balance, and the tail headroom
* goes to the clock pairs. With 1.6 mA tails the clock pairs were in triode at
* 125 C and the divider stayed balanced with 0.3 V of tank at fast, hot.
xmbias  ibias ibias vss   vss sg13_lv_nmos w=2.8u l=0.13u ng=1 ad=0.84p as=0.84p pd=3.4u ps=3.4u     ; 36 uA/um, as the clock devices at balance
xrvcm   ibias vcm   vss       rppd w=0.5u l=9.6u                                                   ; 5 kohm, with xcvcm a 90 MHz filter
xcvcm   vcm   vss             cap_cmim w=15u l=15u                                                 ; 340 fF keeps vcm quiet

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* The tank sits at vdda, so the clock gates are re-biased at vcm behind MIM capacitors.
xcinp   inp   ckp             cap_cmim w=9u l=9u                                                   ; 123 fF, 70% of the tank swing reaches the gate
xcinn   inn   ckn             cap_cmim w=9u l=9u
xrckp   ckp   vcm   vss       rppd w=0.5u l=19.2u                                                  ; 10 kohm, high-pass corner 130 MHz
xrckn   ckn   vcm   vss       rppd w=0.5u l=19.2u

* ------------------------------------------------------------------------------
* Master latch, transparent while ckp is high
* ------------------------------------------------------------------------------
xmckt   mtrk  ckp   vss   vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u         ; 16 um against 2.8 um of replica
xmckh   mhld  ckn   vss   vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u
xmtp    mn    outn  mtrk  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u           ; at 20 um, 0.2 V of tank did not divide at fast, hot
xmtn    mp    outp  mtrk  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u
xmlp    mn    mp    mhld  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u           ; as the input pair
xmln    mp    mn    mhld  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u
xmrp    vdd   mp    vss       rppd w=2u l=2.8u                                                     ; 400 ohm, 0.7 V swing at tt
xmrn    vdd   mn    vss       rppd w=2u l=2.8u

* ------------------------------------------------------------------------------
* Slave latch, transparent while ckn is high
* ------------------------------------------------------------------------------
xsckt   strk  ckn   vss   vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u
xsckh   shld  ckp   vss   vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u
xstp    outn  mp    strk  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u
xstn    outp  mn    strk  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u
xslp    outn  outp  shld  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u
xsln    outp  outn  shld  vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=6p as=6.75p pd=4.8u ps=14u
xsrp    vdd   outp  vss       rppd w=2u l=2.8u
xsrn    vdd   outn  vss       rppd w=2u l=2.8u

.ends cml_div2
