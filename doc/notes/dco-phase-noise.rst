=========================================
DCO phase noise misses its stretch figure
=========================================

Cause
=====

The stretch row dco_phase_noise asks for -110 dBc/Hz at 1 MHz from the
4.0 GHz carrier at every corner. The model bench's estimate gave -105.5,
-101.3 and -107.1 dBc/Hz at tt, slow and fast (CI run on dfd0c56). Every
figure of this note is an estimate from the ISF and .noise of the schematic
(doc/notes/noise-estimate.rst), with cml_div2 extracted.

The sources at tt are listed in the table below, the groups from that run and
the largest devices from the unchanged run described under Attempts.

=========  ==========  =================================================
group      L (dBc/Hz)  largest devices
=========  ==========  =================================================
base       -108.6      base stoppers xrsp and xrsn, -111.6 each
tail       -111.3      tail mirror xqt1 to xqt3
pair       -112.6      xq1 and xq2
tank       -119.7      coil series resistance, damping resistor
=========  ==========  =================================================

Nearly all of it is noise near the carrier and its harmonics, weighted by
Gamma where the pair switches. The terms that see the noise at the offset
itself come to -116.0 dBc/Hz in the tail group, from the mirror reference
and bias_gen through the mirror ratio of 21, and stay below -150 dBc/Hz in
every other group. Every group scales with 1/q_max^2, so the 0.40 V swing at
slow (0.61 V at tt) costs about 4 dB there. More swing is the direct lever,
but the pair's forward V_BC at the top of the band at fast already reaches
0.298 V against 0.3 V in the dco bench, which is why the tank carries its
damping resistor (doc/notes/dco-tank-damping.rst).

Attempts
========

The attempts were development runs of a driver in a scratch folder on a copy
of 593e9b3, schematic, run through ``signoff sim`` with the model bench's
cells. The driver measures the tuning table, takes its 4.0 GHz code, and
calls ``noise.device_runs`` and ``noise.phase_noise_by_group`` as the model
bench does, without the cold starts and the loop runs. On the unchanged copy
it gave -105.54, -101.31 and -107.10 dBc/Hz at tt, slow and fast, within
0.05 dB of the CI figures. Each noise run took about 4.7 CPU-minutes.

A second transient judged start-up and stress at the same code. It starts
the tank from a 0.5 mA, 20 ps kick and runs 15 ns at 0.5 ps steps. At
12.5 ns a 5 mA, 1.5 ps current kick into the tail rings the common-mode mode
of the bases and the tail at 55 to 65 GHz, which is the parasitic of
doc/notes/dco-base-parasitic.rst. The band ends (coarse 0 at fine 0, coarse
63 at fine 255) run 5 ns from a 36 mA kick and are read over the last
1.5 ns. The V_BC of this run covers the pair and the tail only, so it is not
the dco bench's figure. For the present design it gives 0.301 V on the pair
at the top of the band at fast.

1. Base stoppers halved (rppd w=2u l=0.7u, 125 ohm). The estimate became
   -107.19 dBc/Hz at tt and -103.39 at slow, 1.7 and 2.1 dB better, with
   each stopper at -114.6 dBc/Hz at tt. The common-mode ring lost most of
   its damping. From the first 50 ps after the tail kick to the next, it
   fell by a factor of about 25 with 250 ohm at tt and about 2 with 125 ohm.
   At fast the factors were 6 and 1.1, and with 125 ohm the bases still
   held 2.6 mV rms off the carrier's harmonics (40 to 90 GHz) from 1.5 to
   2.5 ns after the kick, a decay time near 0.85 ns (Q near 170). The tank
   still started cleanly at tt, slow and fast, with less than 0.03 mV rms
   in that band before the kick. At fast the estimate could not be formed,
   because the ISF fit put the amplitude time constant at the end of its
   search (0.10 ns). Its residual stayed near 7 urad at every time constant
   from 0.1 to 1 ns, against 0.08 urad for the present design at fast,
   probably because the kicks ring the same mode. The pair's V_BC at the
   top of the band at fast rose from 0.301 to 0.307 V, and the band moved
   up by 18 to 25 MHz at tt (coarse 24 for 4.0 GHz, against 22).

   A middle value (rppd w=1.4u l=0.7u, 179 ohm) was run as a check on the
   same copy, with its start-up and stress run at fast only. There the ring
   fell by a factor of 2.6 from the first 50 ps to the next and stayed below
   0.01 mV rms from 0.5 ns after the kick, and the pair's V_BC at the top of
   the band was 0.305 V. The estimate became -106.34, -102.44 and
   -107.81 dBc/Hz at tt, slow and fast, 0.8, 1.1 and 0.7 dB better than the
   present design.

   Neither value was adopted. With 125 ohm the mode is nearly undamped at
   fast, and 179 ohm gains about 1 dB while still spending part of the
   damping margin and part of the 0.3 V V_BC limit.

2. Damping resistor doubled (rppd w=1u l=5.9u, 1.59 kohm). The swing rose
   to 0.737 V at tt, 0.529 V at slow and 0.896 V at fast, and the estimate
   became -106.97, -104.10 and -108.38 dBc/Hz. The tail group did not
   improve (-110.95 dBc/Hz at tt), because its term at the offset rose from
   -116.0 to -114.1 dBc/Hz while its carrier terms fell by 0.7 dB. At fast
   the pair's forward V_BC reached 0.318 V at the 4.0 GHz code and 0.456 V
   at the top of the band, where V_CE reached 1.607 V, against 0.3 and
   1.6 V. At slow the tank started from the small kick and reached 0.529 V
   by 11 ns with the pair's V_BC at 0.113 V. The change was not adopted,
   because it misses both stress limits at fast.

3. Pair doubled (npn13G2 Nx=4) with the stoppers of attempt 1, to halve the
   pair's base resistance (about 56 ohm at Nx=2 from the kit model's rbx and
   rbi). The pair group fell to -114.17 dBc/Hz at tt, but each stopper rose
   to -113.6 and the tail group to -110.66, so the estimate became
   -106.51 dBc/Hz, 0.7 dB worse than attempt 1 alone. It was not run at slow
   or fast, and it was not adopted.

The estimates of each design are listed in the table below, with the
differential swing at tt.

================  ========  ========  ========  =========
design            tt        slow      fast      swing tt
================  ========  ========  ========  =========
present           -105.54   -101.31   -107.10   0.615 V
attempt 1         -107.19   -103.39   none      0.615 V
179 ohm stoppers  -106.34   -102.44   -107.81   0.617 V
attempt 2         -106.97   -104.10   -108.38   0.737 V
attempt 3         -106.51   not run   not run   0.640 V
================  ========  ========  ========  =========

L is in dBc/Hz at 1 MHz. The sources at tt of each design are listed in the
table below, in dBc/Hz.

================  ========  ========  ========  ========  ========
design            base      tail      pair      tank      loads
================  ========  ========  ========  ========  ========
present           -108.59   -111.35   -112.59   -119.66   -127.53
attempt 1         -111.61   -112.32   -112.91   -119.75   -127.56
179 ohm stoppers  -110.09   -111.57   -112.82   -119.74   -127.62
attempt 2         -110.94   -110.95   -114.91   -121.97   -129.05
attempt 3         -110.61   -110.66   -114.17   -119.85   -127.86
================  ========  ========  ========  ========  ========

Outcome
=======

No attempt reaches -110 dBc/Hz at any corner, and none was adopted. The best
estimates are -107.19 dBc/Hz at tt (attempt 1), -104.10 at slow and
-108.38 at fast (attempt 2), each from a change that fails another limit.
With a flat tail current the swing at slow is held down by what fast can
take, so slow stays about 6 dB short. The tail DAC and the amplitude
calibration would let slow run at more swing, and the base stoppers can only
fall much further if the common-mode mode gets other damping.
``dco_phase_noise_stretch`` stays in ``signoff/pending``.
