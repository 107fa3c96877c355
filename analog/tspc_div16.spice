* ==============================================================================
* tspc_div16.spice    TSPC ripple divide-by-16, synchronous reset release
* ==============================================================================

.subckt tspc_div16 clk rst fb fbb tap vdd vss

* ------------------------------------------------------------------------------
* Reset synchroniser
* ------------------------------------------------------------------------------
* rs is asserted at once by rst and released two rising clk edges after rst
* falls. The stages below hold count 12 while rs is high, so the first fb
* rising edge follows the 14th rising clk edge after the edge that first
* samples rst low.

* first flop, sync1 = not rst
xsp1  sa    rst   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsp2  sx    clk   sa    vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn3  sx    rst   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp4  sy    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn5  sy    sx    sb    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn6  sb    clk   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp7  sync1 sy    vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xsn8  sync1 clk   sc    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn9  sc    sy    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* second flop, sync2 = rst two edges late
xup1  ua    sync1 vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup2  ux    clk   ua    vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xun3  ux    sync1 vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup4  uy    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xun5  uy    ux    ub    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xun6  ub    clk   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup7  sync2 uy    vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xun8  sync2 clk   uc    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xun9  uc    uy    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* rsb = not (rst or sync2), rs = not rsb
xrp1  rm    rst   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrp2  rsb   sync2 rm    vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrn1  rsb   rst   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrn2  rsb   sync2 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrp3  rs    rsb   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrn3  rs    rsb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Stage 1, 2 GHz in, reset to 0
* ------------------------------------------------------------------------------
xap0  ar    rs    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series, x1 charges in 217 ps at slow 2.3 GHz
xap1  aa    q1    ar    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xap2  x1    clk   aa    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xan3  x1    q1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xan0  x1    rs    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xap4  y1    clk   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xan5  y1    x1    ab    vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xan6  ab    clk   vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap7  q1    y1    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives stage 2 clock, about 5 fF, delay_inv_tt Wn 1 row
xan8  q1    clk   ac    vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xan9  ac    y1    vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap5  y1    rsb   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ reset holds, never fights
xan7  q1    rs    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Stage 2, 1 GHz in, reset to 0
* ------------------------------------------------------------------------------
xbp1  ba    q2    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp2  x2    q1    ba    vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn3  x2    q2    vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xbp4  y2    q1    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half the stage 1 width at half the rate
xbn5  y2    x2    bb    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbn6  bb    q1    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbp7  q2    y2    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn8  q2    q1    bc    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbn9  bc    y2    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbn0  q2    rs    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Stage 3, 500 MHz in, reset to 1
* ------------------------------------------------------------------------------
xcp1  ca    q3    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcp2  x3    q2    ca    vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcn3  x3    q3    vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xcp4  y3    q2    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcn5  y3    x3    cb    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcn6  cb    q2    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp7  q3    y3    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcn8  q3    q2    cc    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcn9  cc    y3    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcp0  q3    rsb   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Stage 4, 250 MHz in, reset to 1
* ------------------------------------------------------------------------------
xdp1  da    q4    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdp2  x4    q3    da    vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn3  x4    q4    vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xdp4  y4    q3    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn5  y4    x4    db    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn6  db    q3    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdp7  q4    y4    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn8  q4    q3    dc    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn9  dc    y4    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdn0  y4    rs    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ q3 is high in reset, so y4 is pulled low

* ------------------------------------------------------------------------------
* Tap buffer
* ------------------------------------------------------------------------------
xtp1  t1    q3    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small, keeps q3 load near that of q4
xtn1  t1    q3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtp2  tap   t1    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ one flop input plus wire, delay_inv_tt Wn 0.5 to 1 at 10 fF
xtn2  tap   t1    vss   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* ------------------------------------------------------------------------------
* Phase splitter
* ------------------------------------------------------------------------------
* The pass gate delays the true path by one inverter. Sizes were trimmed for
* under 4 ps between fb and fbb at every corner into 12 fF.
xop1  na    q4    vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide pull-up balances the fb fall against fbb rise
xon1  na    q4    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xgp   nb    vss   q4    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgn   nb    vdd   q4    vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xkp1  na    nb    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak cross-coupling, stronger slows both paths
xkn1  na    nb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkp2  nb    na    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xkn2  nb    na    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
xfp   fb    na    vdd   vdd  sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 12 fF load, delay_inv_tt Wn 1 to 2 at 10 fF, 34 ps edge
xfn   fb    na    vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xfbp  fbb   nb    vdd   vdd  sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfbn  fbb   nb    vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends tspc_div16
