.. ==============================================================================
.. edge-model.rst    Edge-by-edge loop model and its bench
.. ==============================================================================

====================
Edge-by-Edge Model
====================

1. Model
========

The model closes the loop around the RTL of pll_ctrl, which runs unchanged in
Icarus under cocotb. Python takes the place of the analog half. At every
rising edge of ref_clk it reads the logic's outputs, moves the DCO phase
through the reference cycle, and drives tap and early back into the logic at
their modelled times. The toplevel is the cosimulation wrapper
pll_ctrl_cosim, so the model and the transistor loop share one vector
layout and one boot stimulus.

The tank is described by the sum of the capacitances that its lines switch
in, written in 1/f^2:

    1/f^2 = base + sum of the weights of the coarse, fl and fu lines that are high

Between two ref edges the frequency is constant except at one switch time,
100 ps after the edge, where the logic's new outputs arrive. The DCO phase is
counted in tank cycles. fb rises fb_delay after every 32nd tank rise, counted
from the release of div_rst, and tap changes level tap_delay after every 8th.
While div_rst is high neither moves. The DCO starts dco_start after dco_en,
and the start phase of a run (a share of the ref period) delays it further,
which moves every tap and fb edge against the reference.

The detector compares the fb edge nearest each ref edge with that ref edge
moved by the reference jitter. early is high when fb leads, with the balance
point at the offset plus half the hysteresis after an early decision and
minus half after a late one. early reaches the logic on the falling edge of
ref_clk, so a decision acts one cycle later, as in silicon.

2. Parameters
=============

Every parameter comes from block runs that the model bench makes at its
corner through the header and netlist that signoff supplies. The parameters
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - parameter
     - source
     - note
   * - base, coarse weights
     - tank frequency at coarse 0, 1, 2, 4, 8, 16 and 32 with fine 128
     - the codes that the binary search visits set the weights directly
   * - binary and unary fine weights
     - fine 0, 15, 16, 128 and 255 at coarse 0
     - fl lines share the fine 0 to 15 step in binary ratio, fu2 to fu8 and
       fu9 to fu15 take the mean of their own half
   * - table check
     - coarse 63 at fine 0, 128 and 255, coarse 31 at fine 0 and 255
     - printed as table_miss_mhz, a table that misses by 20 MHz is refused
   * - fb_count, fb_delay
     - divider run, div_rst released 1 ns into a running tank
     - tank rises from the release to the one before the first fb rise,
       and the time from that rise to fb
   * - tap_count, tap_delay
     - the same run
     - the same for the first tap edge
   * - offset, hysteresis
     - a ramp of the detector alone, with ref, fb and fbb from sources
       through kit buffers, the skew stepped by 0.5 ps from -12 to +12 ps
       and back, one step a reference cycle
     - temporary, until the hysteresis bench deck fits this bench's CPU
       budget, a negative hysteresis is taken as none
   * - metastable window
     - none
     - taken as zero, because the retiming flop has half a ref period to
       resolve the decision
   * - reference jitter
     - stated
     - 0.5 ps rms at the detector, printed as detector_jitter_ps
   * - logic delay, DCO start
     - stated
     - 100 ps and 20 ns

Each table point is a run of its own from the DC operating point, because a
fine code step kicks the varactor gate bias, which then takes about 11 ns to
settle (note "Fine bank remembered past codes for 100 ns"). A point is 2.2 ns
long with a small tank preset, and its frequency is read over the last
1.5 ns. The runs use trap with a 5 ps maximum step, as the dco and loop
benches do.

3. Bench
========

The model bench (signoff bench model) measures the parameters, then runs 24
cold starts from reset: 8 start phases at each of three bank scales (the
measured table, and every bank weight scaled by 0.9 and by 1.1). A start that
ends in cal_fail or without lock within 34 us ends the sweep, and the run
length is printed as the lock time, which fails the 30 us limit. Low gear is
run from a warm start at the static code for 4.000 GHz. The figures are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - figure
     - definition
   * - lock_time_us
     - worst time from the release of rst_n to lock over the 24 starts
   * - dj_pp_ps
     - peak-to-peak fb phase over the last 1024 cycles of a noiseless
       low-gear run, which is the deterministic jitter at the 2 GHz output
   * - bandwidth_mhz
     - first frequency at which the low-gear jitter transfer falls below
       -3 dB, from 14 sine tones of 0.1 ps on the ref edges between 0.26 and
       12 MHz over 16384 cycles, on top of the stated detector jitter
   * - detector_jitter_ps
     - the rms reference jitter of the bandwidth run
   * - cpu_minutes
     - CPU time of the bench and its simulations

The bandwidth is printed only where the transfer is a lowpass: its first two
tones must read between 0.75 and 1.33, no tone may read above 2.5 (an 8 dB
peak), and no tone may rise back above -3 dB after the first one below it.
Otherwise the bench states the reason and leaves bandwidth_mhz unprinted, so
the row is not measured and fails. A limit cycle larger than the detector
jitter breaks these rules, because it then sets the response. Random jitter
and phase noise are not estimated by this bench yet.

4. Results
==========

The figures in the table below come from the model around the RTL, with
every parameter from schematic block runs. They were made by `signoff sim
signoff/pll.toml model --corner CORNER --samples 0 -j 1` on a clean copy of
the project at commit a65fbf2. The limit cycle and bandwidth are model
figures of a noiseless run and of the stated 0.5 ps detector jitter, not a
random jitter estimate. At tt the ramp saw the decision toggle over 0.93 ps,
which the model takes as its metastable band.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - slow
     - fast
   * - lock_time_us
     - 14.96
     - 13.88
     - 14.98
   * - dj_pp_ps
     - 1.64
     - 0.58
     - 0.96
   * - bandwidth_mhz
     - 3.23
     - 3.99
     - 4.62
   * - detector_hysteresis_ps
     - 0.00
     - 0.00
     - 0.00
   * - fine_step_khz
     - 223.0
     - 202.8
     - 242.2
   * - cpu_minutes
     - 3.19
     - 3.14
     - 2.83

5. Interface
============

The functions that other benches call are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - function
     - use
   * - model.harness.cold_start, warm_start
     - describe one run, from reset or from the warm-start registers
   * - model.harness.simulate(jobs, folder)
     - run the jobs in one Icarus simulation and return one trace a job
       (time, error, jitter, early, coarse, fine, gear, lock, cal_fail, one
       entry a ref edge)
   * - model.compare.warm_start_response, gap_pct
     - the transistor loop's start in the model, and the largest gap
       between two responses as a share of the phase step
   * - model.blocks.measure, measure_detector
     - the block runs
