.. ==============================================================================
.. dco-startup-slow.rst    DCO start-up from a small kick at slow
.. ==============================================================================

===========================================
DCO does not start below mid-band at slow
===========================================

1. Cause
========

The dco bench read every code from a 36 mA, 20 ps kick, about 0.3 V of tank,
between 2.2 and 3.0 ns, so a tank that was dying still showed the kick's
swing. Started from a 1 mA, 20 ps kick (about 10 mV) with bias_gen's flat
current, the tank at slow lives only in the upper part of the band. The judged
codes are listed in the table below, with the single-ended amplitude at the end
of the run and its change a ns over the last 2 ns.

====== ==== ====== ========= ========= ==============
coarse fine run ns verdict   final (V) change (%/ns)
====== ==== ====== ========= ========= ==============
0      0    20.4   living    0.2316    -0.06
9      255  20.4   living    0.2014    +0.04
32     128  20.4   unsettled 0.0791    +8.71
62     255  10.2   dead      0.0019    -15.56
63     128  10.2   dead      0.0018    -18.33
63     255  10.2   dead      0.0019    -12.70
====== ==== ====== ========= ========= ==============

Coarse 0 and coarse 9 (the 4.0 GHz band) were still growing at 10.2 ns and
were judged on their longer run. At tt every judged code settled within
10.2 ns, at 0.248 to 0.349 V.

The figures come from ``signoff sim signoff/pll.toml dco --corner slow`` and
``--corner tt`` on commit f0a5dc8, on the schematics of dco_core, dco_coarse,
dco_fine and bias_gen with cml_div2 extracted.

2. Judgement
============

A code lives when its amplitude (a quarter of the differential peak-to-peak of
each cycle) changes by less than 0.5% a ns over the last 2 ns of a run that
ends at least 10 ns after the kick, and is at least 0.2 V. That is the least
tank amplitude that cml_div2 divided at 3.4 and 4.6 GHz at every corner and
crossing (Crossing Runs, section 3.3). A code still growing gets one run of
20.4 ns and is not living if it still grows. The kick's first cycle must stay
under a tenth of the final amplitude, or of 0.2 V for a tank that dies.

Start-up is judged at the search's first code (coarse 32, fine 128), both band
ends (coarse 63 at fine 128 and 255, coarse 0 at fine 0), the lowest code of
the chosen band and the two weakest codes of the sweep, which at tt and slow
are coarse 63 and 62 at fine 255. A code not judged counts as living only when
the sweep shows it stronger than a judged code that lives and than every
judged code that does not, because the amplitude falls steadily with the code
(in the sweep at fine 0 and 255 it falls at every step of the coarse code at
tt, and rises by at most 0.4 mV between neighbours at slow). The band rows are
taken over living codes. At slow, coarse 10 to 31 at fine 128 lie between the
weakest living code and the search's first code and are not shown living, so
the 54 dead codes include them.

3. Fix
======

None in the bench. The tail current must follow the tank's need, which the
tail DAC and the amplitude calibration will set. Until then the slow corner
misses dco_low_end (3.980 GHz against at most 3.90) and dco_dead_codes (54
against 0).

4. Bench CPU
============

A sweep run at tt took 2.5 s in its transient, of which 0.4 s was the
operating point and about 90% the loading of the device models, 0.3 s in the
reset that reloads the deck and 0.02 s writing its raw file (rusage in a
development run of two sweep codes on commit 85b5e0c). The raw files are not
where the time goes. The whole bench took 8.19 CPU-minutes at tt and 8.14 at
slow in the runs above, and 9.02 at tt in the same command on commit b9ff13f
while the machine was busier. The start-up runs alone took about 1 and 1.6
CPU-minutes in development runs of their decks.

5. Calibrated DCO
=================

With tail_dac and amp_det in the dco parent, the bench calibrates as the
sequencer does before it sweeps: DAC at mid code 32 at coarse 32 fine 128,
one run a code from a 2 mA kick, the last two of three amp_det decisions
(read 3 ns after the ref edges at 14, 22 and 30 ns), and one longer run when
they disagree. The walks are listed in the table below, with the tank
amplitude of the last run at each end.

====== ========== ========== ============= ===============
corner first code last code  tank at 32    tank at last
====== ========== ========== ============= ===============
tt     32         25         0.359 V       0.309 V
slow   32         48         0.206 V       0.296 V
====== ========== ========== ============= ===============

Each code moved the tank by about 7 mV at tt and 6 mV at slow. In the DCO,
amp_det cleared amp_hi only at 0.309 V at tt and set amp_lo only at 0.296 V
at slow (it read low at 0.291 V), above its nominal 0.30 and 0.25 V. Its
decision at 14 ns missed amp_hi at tt on a tank that had held 0.359 V since
6 ns, so the first good decision lags a tank grown from a kick. At the
4.0 GHz codes at tt (coarse 23, fine 102, DAC 25) amp_hi was still at
0.264 V 3 ns after the edge at 22 ns, so the tank sat at its threshold. Such
a read is taken at half vdd, as the logic's flop would take it. At slow the
judged runs from the 0.5 mA kick read amp_lo low at DAC 48 at coarse 32
fine 128 itself, and the search's raise took it to DAC 50.

With the DCO calibrated at slow (DAC 48), every judged code lived, as the
table below lists, so the tail DAC removes the failure of sections 1 to 3 at
slow. The band sweep at that code gave 3.382 to 4.180 GHz with at least
0.227 V of tank.

====== ==== ==== ========= ========= ==============
coarse fine DAC  verdict   final (V) change (%/ns)
====== ==== ==== ========= ========= ==============
0      0    48   living    0.4087    +0.04
10     255  48   living    0.3638    +0.01
32     128  48   living    0.2967    +0.10
62     255  48   living    0.2183    +0.04
63     128  48   living    0.2185    +0.04
63     255  48   living    0.2163    +0.07
====== ==== ==== ========= ========= ==============

The judged runs, from the 0.5 mA kick, read amp_lo from the decision at
22 ns, and it read low at coarse 32 fine 128 even at DAC 51 with 0.313 V of
steady tank, while the calibration runs had read it high at 0.296 V. The
bench then raised the DAC on amp_det's lag rather than on the tank, so a
judged run now reads the decision at 30 ns (commit after b99f566, not yet
run).

The runs were ``signoff sim signoff/pll.toml dco --corner tt`` and
``--corner slow`` on commit c92ad2b (schematic, cml_div2 extracted). The tt
run stopped at the trim on the unresolved read, which commit b99f566 takes
at half vdd. The slow run reached the bench's 30-minute limit during the
raises, with 16 calibration steps of 34 ns and the sweep behind it, so the
calibrated bench is far over its 9 CPU-minutes. Its figures above were read
from its raw files with the bench's own judgement.
