* ==============================================================================
* cml_div2.spice    CML divide-by-two, AC-coupled input
* ==============================================================================

.subckt cml_div2 inp inn outp outn ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmbias  ibias ibias vss   vss sg13_lv_nmos w=4u  l=0.26u ng=2 ad=0.6p as=1.2p pd=0.6u ps=5.2u        ; 25 uA/um, gm/ID 8 at l=0.26 (gmid_sg13_lv_nmos)
xrtop   vdd   vcm   vss       rppd w=0.5u l=10.6u                                                  ; 5.6 kohm
xrbot   vcm   vss   vss       rppd w=0.5u l=27.8u                                                  ; 14.4 kohm, vcm = 0.72 vdd at 60 uA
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
xmtail  mtail ibias vss   vss sg13_lv_nmos w=4u  l=0.26u ng=2 m=16 ad=0.6p as=1.2p pd=0.6u ps=5.2u   ; 16 x 100 uA, 1.3 mA at a 0.2 V drain
xmckt   mtrk  ckp   mtail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u         ; steers the whole tail with 0.3 V of clock
xmckh   mhld  ckn   mtail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u
xmtp    mn    outn  mtrk  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u           ; gm/ID 9 at 0.65 mA, gain 2.3 with the load
xmtn    mp    outp  mtrk  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u
xmlp    mn    mp    mhld  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u           ; loop gain above 1 at slow, 125 C
xmln    mp    mn    mhld  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u
xmrp    vdd   mp    vss       rppd w=2u l=2.8u                                                     ; 400 ohm, 0.5 V swing
xmrn    vdd   mn    vss       rppd w=2u l=2.8u

* ------------------------------------------------------------------------------
* Slave latch, transparent while ckn is high
* ------------------------------------------------------------------------------
xstail  stail ibias vss   vss sg13_lv_nmos w=4u  l=0.26u ng=2 m=16 ad=0.6p as=1.2p pd=0.6u ps=5.2u   ; as the master
xsckt   strk  ckn   stail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u
xsckh   shld  ckp   stail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.4p as=3.6p pd=1.2u ps=9.8u
xstp    outn  mp    strk  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u
xstn    outp  mn    strk  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u
xslp    outn  outp  shld  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u
xsln    outp  outn  shld  vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=2.4u ps=8u
xsrp    vdd   outp  vss       rppd w=2u l=2.8u
xsrn    vdd   outn  vss       rppd w=2u l=2.8u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwckp   ckp   vss   cparasitic c=3f
xwckn   ckn   vss   cparasitic c=3f
xwoutp  outp  vss   cparasitic c=4f
xwoutn  outn  vss   cparasitic c=4f

.ends cml_div2
