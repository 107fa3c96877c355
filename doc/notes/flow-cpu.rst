=============
Flow CPU time
=============

1. Cause
========

Detailed routing is most of the flow bench's CPU time. On the lean logic of
f63c1fe the bench took 31.14 CPU-minutes in a development run, 25.44 of them
in ``5_2_route`` (the clean-clone CI run on a4decfa took 38.15 on its own
machine). The global router cut the capacity of Metal2 to Metal5 evenly by
0.3, so 39% of the routed wire was on Metal2, where every cell pin is
reached through Via1, and it used 5% of Metal4 and 4% of Metal5. Detailed
routing then left 3,208 violations after its first iteration, 2,184 of them
Metal2 spacing and shorts. The router's first three iterations took 8.4, 7.1
and 6.7 CPU-minutes. Each of them rips up and reroutes every net, so the
third took about as long as the first however few violations were left. A perf sample of the first iteration put
about two thirds of the time in the maze search.

After the first three changes below, the bench still took 13.78
CPU-minutes in a development run and 12.98 to 14.75 in clean-clone CI runs,
against its 10. Detailed routing was 8.1 of it, in three full iterations of
about 2.3 each, and the pin access of the global route step took 1.3. A
standalone first iteration on ``5_1_grt.odb`` of run 1 left the same 1,436
violations as the flow. Of these, 688 were areas to check again, 335 gaps of
0.175 um between two pieces of one net on a Metal2 track, 148 Metal2 shorts
and 110 Metal2 spacings between nets.

2. Changes
==========

Five settings of the flow were changed, none of which touches the RTL, the
SDC or a report that the bench reads. Their savings are listed in the table
below, by the step that spends them.

.. list-table::
   :header-rows: 1

   * - change
     - file
     - step
     - CPU-minutes saved
   * - capacity cut of 0.8, 0.6, 0.2 and 0.2 on Metal2 to Metal5
     - ``flow/fastroute.tcl``
     - detailed route (global route 0.21)
     - 15.30
   * - detailed routing takes the stored pin access (``-no_pin_access``)
     - ``flow/config.mk``
     - detailed route
     - 2.03
   * - no static IR drop report
     - ``flow/config.mk``
     - final report
     - 0.22
   * - one access point per cell pin
     - ``flow/pin_access.tcl``
     - global route, detailed route
     - 1.26, 5.36
   * - metric reports at the final step only
     - ``flow/config.mk``, ``flow/final_metrics.tcl``
     - floorplan to global route
     - 0.85

2.1 Layer capacity
------------------

The layer cut moves the long runs from Metal2 to Metal4 and Metal5 and
leaves Metal2 to the pin vias. The routed wire went from 111,419 um on
Metal2 and 45,201 um on Metal4 and Metal5 to 62,856 and 116,470 um, with
1,874 more vias. The first iteration left 1,436 violations, and each of the
three full iterations took about 2.3 CPU-minutes.

2.2 Stored pin access
---------------------

The global route step already runs ``pin_access`` and stores the access
points in the database, and the detailed router spent 1.3 CPU-minutes
working them out again. With ``-no_pin_access`` the router reads them, and
run 2 gave the same violation count in every iteration and the same
figures as run 1. ``DETAILED_ROUTE_ARGS`` replaces the flow's own arguments,
so it repeats them (64 iterations at most, a DRC report every 5). The saving
in the table is measured at the step and includes the spread between runs 1
and 2 in the iterations (0.7 CPU-minutes). No run so far needed antenna
repair after routing, so a reroute after a diode inserted there has not yet
been seen with stored access points.

2.3 IR drop report
------------------

The IR drop report (``analyze_power_grid`` on VDD and VSS) took 12.2 CPU-s
when run alone on the routed database of run 1, and nothing in the project
reads it.

2.4 One access point per pin
----------------------------

``pin_access`` looks for at least three access points on every cell pin
unless ``-min_access_points`` says otherwise, and the flow gives no setting
for it. ``flow/pin_access.tcl`` is sourced before the global route step and
wraps the command so that one point is enough. Run alone on ``4_cts.odb`` of
run 4, pin access took the CPU time listed in the table below.

.. list-table::
   :header-rows: 1

   * - least points per pin
     - points made
     - CPU (s)
   * - three (the router's own)
     - 3,628
     - 77.3
   * - two
     - 2,134
     - 42.1
   * - one (adopted)
     - 820
     - 7.3

Every detailed routing iteration then took about a third of its former
time, although the first one left 1,647 violations against 1,436. The
routed wire and vias hardly changed (281,994 um and 60,645 vias in run 5
against 281,986 um and 60,559 in run 4). The timing repair after global
routing inserted the same 125 buffers, so the cells and their area are the
same.

2.5 Detailed routing schedule
-----------------------------

The router's schedule (FlexDR's strategy) rips up every net in its
iterations 0, 1 and 2 and works only at the violations from iteration 3 on.
With one access point per pin, two full passes leave about 160 violations,
and the marker-driven repair clears them in one or two more iterations. A
wrapper of ``detailed_route`` that started the router with
``-single_step_dr`` and ran the stock strategy's steps with the third full
pass left out (runs 7, 8 and 10 to 12) saved about 0.6 CPU-minutes against
run 9. It was not adopted, because ``-single_step_dr`` and ``drt::step_dr``
are the router's interface for algorithm work, are not in its help text
and could change with any OpenROAD update, and because the saving is small.

2.6 Metric reports
------------------

The flow writes a metric report (timing, power, clock skew and design
rules) at the end of floorplan, placement, clock tree and global route, and
nothing in the project reads one. ``SKIP_REPORT_METRICS`` turns them off,
and ``flow/final_metrics.tcl`` turns the final step's report on again,
because benches/flow.py reads its power section. The databases of runs 5
and 9 up to ``5_1_grt.odb`` have the same hashes, so the reports changed
nothing in the design.

3. Runs
=======

Every run was the flow bench on 2 threads, with another run or bench
sharing the 8 cores, except run 12. Runs 7, 9 and 11 ran benches/flow.py, as the sign-off
command does, in a copy of the tree. The runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - run
     - tree
   * - base
     - f63c1fe
   * - 1
     - f63c1fe with the layer cut alone
   * - 2, 3
     - 96eaecf (the first three changes)
   * - 4
     - 70348b3 (as 96eaecf)
   * - 5
     - 70348b3 with one access point per pin
   * - 6
     - 70348b3 with two access points per pin
   * - 7
     - 70348b3 with one access point and the routing schedule
   * - 8
     - 33405d6 (as run 7)
   * - 9
     - 70348b3 with one access point and the final metric report only
   * - 10, 11
     - 162053f (the five changes and the routing schedule)
   * - 12
     - 60c942f (as 162053f), alone on the machine

The CPU time of each step in runs base to 3, summed from the flow's logs,
is listed in the table below in minutes. The bench's total adds make, the
activity power step (0.3 in every run) and its own script.

.. list-table::
   :header-rows: 1

   * - step
     - base
     - run 1
     - run 2
     - run 3
   * - synthesis
     - 0.31
     - 0.28
     - 0.29
     - 0.37
   * - floorplan
     - 0.13
     - 0.13
     - 0.11
     - 0.13
   * - placement
     - 0.88
     - 1.03
     - 1.08
     - 0.88
   * - clock tree
     - 0.38
     - 0.37
     - 0.41
     - 0.27
   * - global route
     - 2.67
     - 2.46
     - 2.61
     - 2.66
   * - detailed route
     - 25.44
     - 10.14
     - 8.11
     - 8.39
   * - fill and final report
     - 0.46
     - 0.55
     - 0.33
     - 0.35
   * - bench (``flow.cpu_min``)
     - 31.14
     - 15.80
     - 13.78
     - 13.94

Runs 4 to 12 are listed in the same way in the table below. Make, the
flow's own scripts between steps and the activity power step (0.3 to 0.4)
add about 0.9 to the flow's logs.

.. list-table::
   :header-rows: 1

   * - step
     - run 4
     - run 5
     - run 6
     - run 7
     - run 8
     - run 9
     - run 10
     - run 11
     - run 12
   * - synthesis
     - 0.37
     - 0.38
     - 0.35
     - 0.35
     - 0.35
     - 0.37
     - 0.34
     - 0.33
     - 0.32
   * - floorplan
     - 0.13
     - 0.13
     - 0.15
     - 0.12
     - 0.14
     - 0.05
     - 0.05
     - 0.05
     - 0.05
   * - placement
     - 1.01
     - 0.98
     - 1.08
     - 1.14
     - 1.03
     - 0.71
     - 0.75
     - 0.74
     - 0.61
   * - clock tree
     - 0.36
     - 0.41
     - 0.40
     - 0.48
     - 0.38
     - 0.23
     - 0.22
     - 0.22
     - 0.23
   * - global route
     - 2.73
     - 1.47
     - 1.95
     - 1.47
     - 1.25
     - 1.15
     - 1.17
     - 1.18
     - 1.06
   * - detailed route
     - 8.41
     - 3.05
     - 5.77
     - 2.54
     - 2.46
     - 2.88
     - 2.53
     - 2.59
     - 2.44
   * - fill and final report
     - 0.43
     - 0.44
     - 0.43
     - 0.43
     - 0.41
     - 0.39
     - 0.40
     - 0.42
     - 0.40
   * - bench (``flow.cpu_min``)
     - 14.39
     - 7.76
     - 11.14
     - 7.51
     - 6.93
     - 6.58
     - 6.43
     - 6.45
     - 5.98

The detailed router's iterations in runs 4, 5 and 10 are listed in the
table below, with the violations left after each and its CPU time in
minutes as the router reports it. Runs 7, 8, 11 and 12 gave the same counts
as run 10, and run 9 the same as run 5.

.. list-table::
   :header-rows: 1

   * - iteration
     - run 4
     - run 5
     - run 10
   * - 0 (all nets)
     - 1,436 in 2.48
     - 1,647 in 0.85
     - 1,647 in 0.78
   * - 1 (all nets)
     - 306 in 2.25
     - 158 in 0.87
     - 158 in 0.73
   * - 2 (all nets in runs 4 and 5)
     - 269 in 2.22
     - 119 in 0.53
     - 2 in 0.70
   * - 3
     - 8 in 1.12
     - 0 in 0.52
     - 0 in 0.00
   * - 4
     - 0 in 0.00
     -
     -

4. Figures
==========

The bench's figures are listed in the table below. Slacks, arrivals and cell
area come from the routed layout with OpenRCX parasitics and the 5% derate,
and the power from the routed netlist's gate-level simulation of 2,048
locked reference cycles in OpenSTA, without glitches. Run 4 gave the same
figures as run 2 and the CI run on 8170873, and the runs in each column gave
the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - base
     - runs 2 to 4
     - runs 5, 9
     - run 6
     - runs 7, 8, 10 to 12
   * - route violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - flops
     - 465
     - 465
     - 465
     - 465
     - 465
   * - logic cells
     - 8,223
     - 8,226
     - 8,226
     - 8,226
     - 8,226
   * - logic area (um2)
     - 102,539
     - 102,659
     - 102,659
     - 102,659
     - 102,659
   * - setup slack slow, fast (ns)
     - 0.2763, 1.1459
     - 0.3164, 1.1636
     - 0.2988, 1.1610
     - 0.3040, 1.1621
     - 0.2969, 1.1615
   * - hold slack slow, fast (ns)
     - 0.2124, 0.0606
     - 0.2217, 0.0649
     - 0.2212, 0.0648
     - 0.2218, 0.0649
     - 0.2212, 0.0648
   * - bank arrival slow, fast (ns)
     - 1.5237, 0.6541
     - 1.4836, 0.6364
     - 1.5012, 0.6390
     - 1.4960, 0.6379
     - 1.5031, 0.6385
   * - logic power slow, tt, fast (mW)
     - 6.158, 7.625, 9.397
     - 6.239, 7.728, 9.531
     - 6.240, 7.730, 9.534
     - 6.241, 7.732, 9.536
     - 6.238, 7.727, 9.531

The setup slack at slow is set by a bank output, and the detailed routes
of those long output nets move it. Against runs 2 to 4 it lost 0.0195 ns
in run 10 (coarse[4] now arrives last, at 1.5031 ns, where div_rst was last
at 1.4836 ns), and hold slack lost at most 0.0005 ns. Power at tt fell by
0.001 mW. Runs 5 and 9, routed with the router's own schedule as the flow
now is, gave 0.002 mW more at tt than runs 2 to 4, and setup slack at slow
0.0176 ns less.

5. Trials not adopted
=====================

Global and detailed routing were also run alone on the base run's
``4_cts.odb`` on 1 thread, without the flow's timing repair after global
routing. The violations left after the first iteration and its CPU time are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - capacity cut, Metal2 to Metal5
     - violations
     - CPU (min)
   * - 0.3 on every layer (as before)
     - 3,130
     - 7.28
   * - 0.7, 0.3, 0.3, 0.3
     - 1,831
     - 3.03
   * - 0.8, 0.6, 0.2, 0.2 (adopted)
     - 1,490
     - 2.33
   * - 0.9, 0.7, 0.2, 0.2
     - 1,447
     - 2.30
   * - 0.8, 0.6, 0.2, 0.2 with a site of padding in detailed placement
     - 1,423
     - 2.38

A deeper cut than the adopted one saves nothing more, and neither does the
padding. On the first logic (1a9de58 with the sequencer's array dump, 65.5
CPU-minutes in the flow and -0.986 ns of setup slack at slow), one site of
padding was tried in each placement once on a loaded machine. The runs are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - padding (sites)
     - flow CPU (min)
     - setup slow (ns)
     - hold fast (ns)
   * - none
     - 65.5
     - -0.986
     - 0.058
   * - 1 global, 1 detail
     - 58.7
     - -1.134
     - 0.066
   * - 1 global, none in detail
     - 60.7
     - -0.892
     - 0.065
   * - none in global, 1 detail
     - 77.6
     - -1.409
     - 0.057

Detailed routing schedules were tried on 2 threads on ``5_1_grt.odb`` of run
4, and on the same database after ``pin_access -min_access_points 1``. The
steps and their CPU time in minutes are listed in the table below, with the
violations left after each. The marker-driven steps had the strategy's costs
for iteration 3 on, and the router's time of the last steps, below 0.01, is
left out.

.. list-table::
   :header-rows: 1

   * - access points
     - steps
     - violations after each
     - CPU of each
   * - router's own
     - 0, then markers
     - 1,436, 157, 0
     - 2.45, 3.27, 0.47
   * - router's own
     - 0 and 1, then markers
     - 1,436, 306, 6, 0
     - 2.65, 2.27, 0.92
   * - router's own
     - 0, then markers with 3 maze passes, then markers
     - 1,436, 201, 104, 0
     - 2.48, 1.98, 2.12, 0.48
   * - router's own
     - 0 with 2 maze passes (stopped)
     - 1,498
     - 2.25
   * - one
     - 0 and 1, then markers
     - 1,647, 158, 2, 0
     - 0.82, 0.75, 0.68
   * - one
     - 0, then markers (stopped)
     - 1,647, 254
     - 0.80, 4.23

A marker-driven step straight after iteration 0 costs more than a full
pass, because it works at every violation with up to eight maze passes, so
the second full pass is kept. Two access points per pin (run 6) left the
first iteration at 1,581 violations and took 1.48, 1.45, 1.27 and 1.23
CPU-minutes in its four iterations. Pin access on 1 thread took 69.5 CPU-s
against 77.3 on 2, and 83.5 on 2 with ``OMP_WAIT_POLICY=PASSIVE``, so
idle threads spinning is not where the second thread's extra time goes. The
flow keeps the threads it is given. The flow's layout images at the final
report take about 0.1 CPU-minute and have no setting, so they are still
made.

6. Open
=======

The bench takes 6.43 CPU-minutes in run 10 and 5.98 in run 12 against its
10. Run 13, alone on 7e75b50, whose wrappers differ from those of 60c942f in
their comments only, took 5.76 with the same figures. The clean-clone CI runs took 0.94 to 1.07 times the development runs of
the same code, so about 7 is expected there. What remains is about 2.5 in
detailed routing, 1.2 in global route, 1.0 in placement and clock tree, 0.4
each in synthesis, the final report and the activity power step, and 0.5 in
make and the flow's scripts between steps. The setup slack at slow is
0.0195 ns below that of 70348b3, within the 0.02 ns that the routing
changes may move it.
