======================================
Flow CPU time and placement padding
======================================

Cause
=====

Detailed routing is most of the flow's CPU time. With the logic of commit
1a9de58 and the RTL dump of the sequencer's arrays, the whole bench
(``signoff sim signoff/pll.toml flow``, 2 threads) took 65.5 CPU-minutes in
the flow and 0.4 in its activity power step, and ``5_2_route`` alone took
46.5 CPU-minutes. The router's first three iterations started from 4,338
violations and took 18 of its 24 minutes of wall time. One violation then
stayed from the 4th iteration to the 18th and cleared in the 19th.

Trials
======

Placement padding of one site on each side was tried again, because it no
longer stops global routing. In every trial the setting was added to
``flow/config.mk`` and nothing else was changed. Every run was a
development run of ``signoff sim signoff/pll.toml flow`` on the working tree
of 1a9de58 with the array dump, on 2 threads, with two runs sharing a
loaded machine of 8 cores. The slacks are those of the routed layout with
the 5% derate, and the CPU figures are the bench's own print for the flow
without its power step. The runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - padding (sites)
     - flow CPU (min)
     - wall (min)
     - route violations
     - setup slow (ns)
     - hold slow (ns)
     - setup fast (ns)
     - hold fast (ns)
     - cells
   * - none
     - 65.5
     - 36.1
     - 0
     - -0.986
     - 0.207
     - 1.091
     - 0.058
     - 13,258
   * - 1 global, 1 detail
     - 58.7
     - 31.9
     - 0
     - -1.134
     - 0.226
     - 1.046
     - 0.066
     - 13,480
   * - 1 global
     - 60.7
     - 32.7
     - 0
     - -0.892
     - 0.223
     - 1.044
     - 0.065
     - 13,351
   * - 1 detail
     - 77.6
     - 41.4
     - 0
     - -1.409
     - 0.212
     - 1.081
     - 0.057
     - 13,510

Padding in both placements routed with no violation and saved about 10% of
the flow's CPU time. The detailed router started from 3,897 violations and
cleared them in five iterations, but the antenna repair that followed
inserted 3 diodes and the router ran again. The routed wire grew from
389,556 to 432,977 um, and the worst setup
slack at slow became 0.148 ns worse (its worst path now ends in the span
mean's sum, where the run without padding ends in the span sum
``cycle_sum``).

Padding in global placement alone also routed with no violation and took
about 7% less CPU time than the run without padding. The router started
from 4,211 violations, cleared them in five iterations and needed no
antenna diode, with 411,089 um of routed wire. The setup slack at slow was
0.094 ns better and at fast 0.047 ns worse, and both hold slacks were
better. Most of the saving is the tail of single-violation iterations in
the run without padding (about 2.5 minutes of wall time), which depends on
the placement rather than on the setting.

Padding in detailed placement alone cost more CPU time than no padding.
One violation stayed through 18 iterations, an antenna diode forced a
second route, and the setup slack at slow fell to -1.409 ns.

Outcome
=======

The flow keeps no padding. Padding in both placements saved about a tenth
of the CPU time but left the setup slack at slow 0.148 ns worse. Padding in
global placement alone saved less, with one slack worse, and each setting
was run once on a shared machine, so neither saving is clear of the spread
between runs. A change of setting needs repeated runs of both forms on an
idle machine, and setup slacks no worse at either corner.
