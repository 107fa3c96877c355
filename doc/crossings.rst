.. ==============================================================================
.. crossings.rst    Block benches at the crossing corners
.. ==============================================================================

==============
Crossing Runs
==============

1. Conditions
=============

The signoff corners pair slow transistors with hot, wcs passives and low
supplies, and fast transistors with cold, bcs passives and high supplies. The
crossings take the other combinations, and are corners of
``benches/crossings.toml``, which includes ``signoff/pll.toml`` so that every
bench and row is the one CI runs. CI does not run them. coil_q follows the
passive corner (10 at wcs, 11 at typ, 12 at bcs).

The six crossings are listed in the table below.

========= ======= ====== ====== ====== ======== ======
crossing  process vdd    vdda   temp   passives coil_q
========= ======= ====== ====== ====== ======== ======
slow_cold ss      1.14 V 1.71 V -40 C  wcs      10
fast_hot  ff      1.14 V 1.71 V 125 C  bcs      12
tt_wcs    tt      1.20 V 1.80 V 27 C   wcs      10
tt_bcs    tt      1.20 V 1.80 V 27 C   bcs      12
ss_bcs    ss      1.14 V 1.71 V 125 C  bcs      12
ff_wcs    ff      1.26 V 1.89 V -40 C  wcs      10
========= ======= ====== ====== ====== ======== ======

2. Method
=========

``make crossings`` runs ``benches/crossings.sh``, which runs each bench once
at each crossing on one core, as the commands below show for slow_cold. The
duty bench is driven at the tank amplitudes that the dco bench gave at the
same crossing (lowest code at 3.4 GHz, the 4.0 GHz codes at 4.0 GHz, highest
code at 4.6 GHz), so it runs after it.

.. code-block:: sh

   signoff sim benches/crossings.toml dco --corner slow_cold --samples 0 -j 1
   signoff sim benches/crossings.toml duty --corner slow_cold \
       --at alow=0.196619 --at amid=0.276279 --at ahigh=0.300144 --samples 0 -j 1
   signoff sim benches/crossings.toml bias --corner slow_cold --samples 0 -j 1
   signoff sim benches/crossings.toml spe --corner slow_cold --samples 0 -j 1
   signoff sim benches/crossings.toml hysteresis --corner slow_cold --samples 0 -j 1

The results below come from one such run, started on commit 7738e3a as two
halves of three crossings each on one core apiece. Other parts of the project
were committed while it ran, and each bench used the files as they stood when
it started, so the spe, hysteresis and dco decks can differ between crossings.
Every figure of that run is from the schematic netlists. Section 3.2 was
run again once the divider and converter were drawn, as described there.

3. Results
==========

3.1 DCO
-------

The table below comes from runs of the earlier DCO, with one flat tail current
and the 830 ohm damping resistor. The dco bench with the amplitude calibration
has not been run at the crossings, and neither has the run calibrated at one
end of -40 to 125 C and run at the other (``signoff/pending``,
crossing_calibration). At the two review crossings the calibrated core was
run only with an ideal tail reference; those runs are in
``doc/notes/dco-calibrated-tail.rst``.

The dco bench figures at each crossing are listed in the table below, in GHz,
percent, volts and nanoseconds. A is the single-ended tank amplitude, loaded
by cml_div2, at the lowest code, the 4.0 GHz codes and the highest code.
V_CE and V_BC are the largest over the npn13G2 devices at every code the bench
tries, lv is the largest thin-oxide stress, and settle is the fine bank gate
settling time.

========= ===== ===== ======= ==== ===== ===== ====== ===== ===== ===== ======
crossing  fmin  fmax  overlap THD  A low A 4.0 A high V_CE  V_BC  lv    settle
========= ===== ===== ======= ==== ===== ===== ====== ===== ===== ===== ======
slow_cold 3.387 4.186 62.3    1.01 0.197 0.276 0.300  1.412 0.340 1.174 19.8
fast_hot  3.714 4.547 71.0    1.08 0.286 0.317 0.379  1.271 0.340 1.165 8.6
tt_wcs    3.381 4.184 65.2    0.78 0.174 0.258 0.283  1.453 0.258 1.229 18.3
tt_bcs    3.720 4.557 70.4    1.33 0.318 0.349 0.413  1.407 0.347 1.234 10.3
ss_bcs    3.724 4.549 66.4    1.07 0.283 0.314 0.377  1.207 0.401 1.170 8.3
ff_wcs    3.378 4.186 68.7    0.99 0.203 0.283 0.307  1.557 0.317 1.289 19.4
========= ===== ===== ======= ==== ===== ===== ====== ===== ===== ===== ======

3.2 Clock Path
--------------

The duty bench was run again at each crossing on the extracted divider and
converter (``make layout``, then the duty commands of section 2 on commit
e784669, one core a crossing), since benches/crossings.toml takes the drawn
cells from signoff/pll.toml. Its tank amplitudes were those of the dco
table in section 3.1, which come from the schematic divider, rounded to
1 mV. The figures are listed in the table below. A is the tank amplitude
measured at the divider input (V), duty is that of clk_out (%), and ratio is
the clk_out period over the tank period.

========= ===== ======== ===== ======== ========= ===== ======== =========
crossing  A 4.0 duty 4.0 A 3.4 duty 3.4 ratio 3.4 A 4.6 duty 4.6 ratio 4.6
========= ===== ======== ===== ======== ========= ===== ======== =========
slow_cold 0.274 48.88    0.196 49.29    2.0000    0.298 48.88    2.0000
fast_hot  0.314 50.67    0.283 50.60    2.0000    0.376 50.78    2.0000
tt_wcs    0.256 49.63    0.173 49.59    2.0000    0.281 49.66    2.0000
tt_bcs    0.346 49.74    0.316 49.87    2.0000    0.410 49.69    2.0000
ss_bcs    0.311 50.47    0.281 50.29    2.0000    0.374 50.63    2.0000
ff_wcs    0.281 49.94    0.202 49.93    2.0000    0.305 49.93    2.0000
========= ===== ======== ===== ======== ========= ===== ======== =========

Every crossing meets 47% to 53% and the ratio of 2. The first extracted
converter, with 1 kohm loads, gave no clock at 4.6 GHz at slow_cold
(doc/notes/layout-cml-to-cmos-speed.rst). On the schematics the same bench
had given 48.75% to 50.89% over these crossings.

3.3 Bias Generator
------------------

The bias bench figures are listed in the table below, in uA, ns, percent, uA
while disabled and mW.

========= ========= ========= ===== ==== ========= ===== =====
crossing  ibias_dco ibias_cml start ramp overshoot off   power
========= ========= ========= ===== ==== ========= ===== =====
slow_cold 181.5     87.0      177   1005 4.7       0.001 0.670
fast_hot  223.2     115.0     86    720  8.3       0.084 0.863
tt_wcs    183.1     92.7      123   831  6.0       0.002 0.731
tt_bcs    224.6     112.5     97    805  8.0       0.002 0.894
ss_bcs    221.4     108.9     121   836  7.3       0.014 0.842
ff_wcs    185.3     97.0      109   786  5.8       0.002 0.781
========= ========= ========= ===== ==== ========= ===== =====

3.4 Detector
------------

The spe bench offset and the hysteresis bench flip points are listed in the
table below, in ps. The flip points come from the searching form of the
hysteresis deck (``signoff sim benches/crossings.toml hysteresis --corner X
--samples 0 -j 1``, schematic), whose fine steps of 0.25 ps are read at full
precision. The earlier ramp deck printed its flip points rounded to 0.05 to
0.5 ps, which gave the 0.65 and 0.55 ps that it reported at ss_bcs and
ff_wcs.

========= ========== ======== ========= ======== ==========
crossing  spe offset flip up  flip down offset   hysteresis
========= ========== ======== ========= ======== ==========
slow_cold -15.4      no value no value  no value no value
fast_hot  6.1        5.876    5.876     5.876    0.000
tt_wcs    -6.4       -6.224   -6.225    -6.225   0.000
tt_bcs    -6.0       -5.535   -5.535    -5.535   0.000
ss_bcs    -0.6       -0.424   -0.425    -0.424   0.001
ff_wcs    -4.5       -4.466   -4.466    -4.466   0.000
========= ========== ======== ========= ======== ==========

3.5 Amplitude Calibration Cells
-------------------------------

The amp_det bench figures are listed in the table below: the two thresholds
in V, the decision time in ns, the load on tankp in fF (tankn is the same
within 0.1 fF), the power in mW, and the largest thin-oxide stress in V. The
runs were ``signoff sim benches/crossings.toml amp_det --corner X --samples 0
-j 1`` on the schematic cell of f871c42.

========= ====== ====== ======== ==== ===== ======
crossing  amp_lo amp_hi decision load power stress
========= ====== ====== ======== ==== ===== ======
slow_cold 0.2492 0.3001 5.10     5.36 0.053 1.182
fast_hot  0.2574 0.3042 4.47     4.21 0.062 1.166
tt_wcs    0.2569 0.3062 3.43     5.39 0.069 1.231
tt_bcs    0.2513 0.3001 3.80     4.15 0.069 1.231
ss_bcs    0.2428 0.2899 5.93     4.20 0.052 1.169
ff_wcs    0.2573 0.3021 2.36     5.38 0.093 1.292
========= ====== ====== ======== ==== ===== ======

The tail_dac bench figures are listed in the table below, from the same
command on the schematic cell of 835f8ff: bias_gen's current in uA, the ratio
of the output to it at codes 0 and 63, the smallest and largest step in
percent of the current below it, the power at code 32 in mW, and the largest
thin-oxide stress in V.

========= ===== ====== ======= ========== ========= ===== ======
crossing  input code 0 code 63 least step most step power stress
========= ===== ====== ======= ========== ========= ===== ======
slow_cold 183.9 0.334  1.324   1.20       4.75      0.329 1.166
fast_hot  226.1 0.337  1.335   1.20       4.71      0.409 1.158
tt_wcs    185.5 0.336  1.333   1.20       4.71      0.353 1.222
tt_bcs    227.2 0.336  1.332   1.20       4.75      0.432 1.222
ss_bcs    223.3 0.334  1.310   1.15       4.73      0.399 1.165
ff_wcs    188.2 0.337  1.338   1.20       4.74      0.375 1.279
========= ===== ====== ======= ========== ========= ===== ======

4. Misses
=========

Every row of ``signoff/pll.toml`` that the benches above judge was met at
every crossing except the following.

* dco_vbc_peak (at most 0.3 V) was missed at slow_cold (0.340 V), fast_hot
  (0.340 V), tt_bcs (0.347 V), ss_bcs (0.401 V) and ff_wcs (0.317 V). These
  are figures of the DCO core.
* The hysteresis bench gave no value at slow_cold, where early was already
  low at the search's start of -15 ps (the spe offset there is -15.4 ps), so
  the detector_hysteresis row could not be judged there.

The bias generator, cml_div2, cml_to_cmos, clk_buffer, amp_det and tail_dac met
every row at every crossing. The tail_dac power row is judged at tt only, where
its 0.5 mW budget with amp_det is set, and tail_dac draws more where bias_gen's
current is high (0.432 mW at tt_bcs). The margin of the divider was taken in
plain ngspice runs of the duty deck, which are not part of any make target,
with the tank amplitude set to 0.12, 0.15, 0.2 and 0.3 V at 3.4, 4.0 and 4.6
GHz at the three corners and the six crossings. cml_div2 divided in every case
except 0.15 V at 4.6 GHz at slow_cold and 0.12 V at 3.4 GHz at ss_bcs.

5. Supply Ramps
===============

The bias bench ramps both supplies together in 1 us with en high. Plain
ngspice runs of the same deck with a 10 us ramp, with vdda up 2 us before
vdd, and with vdd up 2 us before vdda all started at tt, slow, fast, slow_cold
and fast_hot, each to its steady ibias_dco and ibias_cml. They are not part of
the bench.
