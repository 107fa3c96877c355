* ==============================================================================
* cml_to_cmos.spice    CML to rail-to-rail CMOS clock converter
* ==============================================================================

.subckt cml_to_cmos inp inn out ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmbias  ibias ibias vss   vss sg13_lv_nmos w=4u   l=0.26u ng=2 ad=0.6p as=1.2p pd=0.6u ps=5.2u       ; 25 uA/um, gm/ID 8 at l=0.26 (gmid_sg13_lv_nmos)

* ------------------------------------------------------------------------------
* CML preamplifier
* ------------------------------------------------------------------------------
xmtail  tail  ibias vss   vss sg13_lv_nmos w=4u   l=0.26u ng=2 m=4 ad=0.6p as=1.2p pd=0.6u ps=5.2u   ; 4 x 100 uA
xmpa    an    inp   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.2p as=1.8p pd=1.2u ps=5.8u       ; gm/ID 9.5 at 0.2 mA, offset sigma 5 mV (kit mismatch)
xmpb    ap    inn   tail  vss sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.2p as=1.8p pd=1.2u ps=5.8u
* The loads give 0.5 V of swing, so that 0.36 V reaches the first inverters'
* gates at ss and -40 C. With 1 kohm and the drawn wiring only 0.28 V did, and
* the clock stopped at 4.6 GHz.
xrap    vdd   ap    vss       rppd w=1u l=5.4u                                                     ; 1.5 kohm, 0.5 V swing
xran    vdd   an    vss       rppd w=1u l=5.4u

* ------------------------------------------------------------------------------
* AC coupling and self-biased inverters
* ------------------------------------------------------------------------------
* Each inverter input settles where the mean of its output equals the mean of its
* input, so the crossing is centred without a matched reference.
xcap    ap    gp              cap_cmim w=7u l=7u                                                   ; 75 fF against 10 fF of gate
xcan    an    gn              cap_cmim w=7u l=7u
xn1p    bp    gp    vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u       ; Vm 0.61 V at tt with Wp/Wn 2.2
xp1p    bp    gp    vdd   vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 ad=0.98p as=1.95p pd=0.6u ps=7.7u
xrfp    gp    bp    vss       rhigh w=0.5u l=13.4u                                                 ; 40 kohm, corner 53 MHz with the coupling cap
xn1n    bn    gn    vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u
xp1n    bn    gn    vdd   vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 ad=0.98p as=1.95p pd=0.6u ps=7.7u
xrfn    gn    bn    vss       rhigh w=0.5u l=13.4u

* ------------------------------------------------------------------------------
* Second stage with cross-coupled keepers
* ------------------------------------------------------------------------------
xn2p    cp    bp    vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u       ; fan-out 1.6
xp2p    cp    bp    vdd   vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 ad=0.98p as=1.95p pd=0.6u ps=7.7u
xn2n    cn    bn    vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1 ad=0.9p as=0.9p pd=3.6u ps=3.6u
xp2n    cn    bn    vdd   vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 ad=0.98p as=1.95p pd=0.6u ps=7.7u
xnkp    cn    cp    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u     ; a sixth of the stage, pulls the edges together
xpkp    cn    cp    vdd   vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.33p as=0.33p pd=1.7u ps=1.7u
xnkn    cp    cn    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xpkn    cp    cn    vdd   vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.33p as=0.33p pd=1.7u ps=1.7u

* ------------------------------------------------------------------------------
* Output driver and its load-balancing twin
* ------------------------------------------------------------------------------
* The twin gives cp the same load as cn, so both paths keep equal delays.
xn3     out   cn    vss   vss sg13_lv_nmos w=5u   l=0.13u ng=2 ad=0.75p as=1.5p pd=0.6u ps=6.2u      ; drives 26 fF of clk_buffer and tspc_div16 input
xp3     out   cn    vdd   vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 ad=1.27p as=2.55p pd=0.6u ps=9.7u     ; Wp/Wn 1.7 sets the converter duty to 50.3% at tt
xn3d    twin  cp    vss   vss sg13_lv_nmos w=5u   l=0.13u ng=2 ad=0.75p as=1.5p pd=0.6u ps=6.2u
xp3d    twin  cp    vdd   vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 ad=1.27p as=2.55p pd=0.6u ps=9.7u

.ends cml_to_cmos
