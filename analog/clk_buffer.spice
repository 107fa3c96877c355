* ==============================================================================
* clk_buffer.spice    Tapered inverter chain, inverting, 200 fF load
* ==============================================================================

.subckt clk_buffer in out vdd vss

* Each stage is split into two instances so that the local length spread of the
* PSP mismatch model averages out, which narrows the duty spread of the chain.

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
xn1a    s1    in    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u    ; 20 fF input with the PMOS
xn1b    s1    in    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=2.1u ps=2.1u
xp1a    s1    in    vdd   vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.05p as=1.05p pd=4.1u ps=4.1u
xp1b    s1    in    vdd   vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.05p as=1.05p pd=4.1u ps=4.1u

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
xn2a    s2    s1    vss   vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.35p as=1.35p pd=5.1u ps=5.1u    ; taper 3
xn2b    s2    s1    vss   vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.35p as=1.35p pd=5.1u ps=5.1u
xp2a    s2    s1    vdd   vdd sg13_lv_pmos w=13.5u l=0.13u ng=2 ad=2.02p as=4.05p pd=0.6u ps=14.7u   ; Wp/Wn 3 centres the output duty over corners
xp2b    s2    s1    vdd   vdd sg13_lv_pmos w=13.5u l=0.13u ng=2 ad=2.02p as=4.05p pd=0.6u ps=14.7u

* ------------------------------------------------------------------------------
* Stage 3, output
* ------------------------------------------------------------------------------
xn3a    out   s2    vss   vss sg13_lv_nmos w=12u  l=0.13u ng=4 ad=1.8p as=2.7p pd=1.2u ps=7.8u      ; 3 x Wn 8u of delay_inv_slow, 20-80% 41 ps into 200 fF at slow
xn3b    out   s2    vss   vss sg13_lv_nmos w=12u  l=0.13u ng=4 ad=1.8p as=2.7p pd=1.2u ps=7.8u
xp3a    out   s2    vdd   vdd sg13_lv_pmos w=26u  l=0.13u ng=6 ad=3.9p as=5.2p pd=1.8u ps=11.1u
xp3b    out   s2    vdd   vdd sg13_lv_pmos w=26u  l=0.13u ng=6 ad=3.9p as=5.2p pd=1.8u ps=11.1u

.ends clk_buffer
