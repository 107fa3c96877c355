.. ==============================================================================
.. design_review.rst    Review findings of the PLL plan and their tests
.. ==============================================================================

=============
Design Review
=============

1. Findings of the First Review
===============================

The plan was reviewed before any circuit was designed, by working concrete
cases through it. Each finding is listed in the table below with its failing
case, its severity, the fix taken into the design and the test or run that
covers it. A finding is marked covered only where that test or run exists in
this project and was run. The others name the test that is planned for them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - A 64-cycle count of one edge of fb resolves 62.5 MHz, coarser than the
       50 MHz step of coarse bit 2, so the band search can end 47 MHz low at
       the slow corner and the fine code rails with neither lock nor cal_fail.
     - fb_counter counts both edges of the 250 MHz tap (1 GHz / W a count).
       Bits 5 to 2 over 64 cycles, bits 1 and 0 over 256, up to three
       one-band corrections and a fine set from the signed count error.
       cal_fail when the correction runs out or the fine code still rails.
     - Planned: model lock_time row at every corner with a sweep of window
       phase and cap at plus and minus 10% in the logic bench, and a case
       where calibration cannot succeed. Not built yet (signoff/pending).
   * - R2
     - high
     - After the search the fb phase is anywhere in plus or minus 4 ns, and
       high gear with kp = 8 needs up to 22 us, so lock takes 31 to 37 us.
     - tspc_div16 reset released on a ref edge before high gear, high gear
       kp 16 and ki 1, shift on balanced decisions, integrator loaded with a
       mean at the shift.
     - Planned: model lock_time row and a logic bench case with residual
       errors up to 20 MHz. The high-gear gains and the shift are in
       rtl/loop_filter.sv and rtl/pll_ctrl.sv now.
   * - R3
     - high
     - ki = 1/64 needs 6 fractional bits and the integrator had 5, so low
       gear was proportional only, or ki doubled when rounded.
     - The integrator and the ki field carry 8 fractional bits, and the
       sigma-delta takes the top 5.
     - Covered: the filter case with fractional ki in tests/rtl (64 early
       decisions at ki = 1/64 move the integrator by exactly one code).
       Planned: model dj_pp_ps row.
   * - R4
     - high
     - A 1.6 us transistor run from a 100 ps error in low gear has not
       settled at its end, and a run from reset is still searching. Presets
       from a bench at another time step are 5.3 MHz off.
     - Warm start from registers in high gear at a 50 ps error, at codes
       that the loop bench finds at the same time step. The high-gear
       window is 48 cycles, because a window of 32 loaded the integrator 2.4
       codes low, and the shift came at cycle 58 at tt. The CI run stops at
       0.9 us, 46 cycles after the shift, because the whole deck costs about
       4.3 CPU-s a simulated ns. The 2.0 us run is the make target
       loop-long.
     - Covered at tt: lock_on_transistors_typical by the loop bench.
       lock_on_transistors at slow and fast and model_agreement stand in
       signoff/pending where they fail.
   * - R5
     - medium
     - A small frequency step in low gear trips a 64-decision loss of lock,
       a band hop needs the band step to 1.2%, and a slipping loop passes a
       25 to 75% early test.
     - Lock also needs no cycle slip and integrator movement under 2 codes.
       Loss of lock is a slip or 1024 decisions of one sign. A hop runs 64
       cycles of high gear with loss of lock masked.
     - Planned: logic bench cases for a hop in lock, a small frequency step
       in lock and a slipping loop. Not built yet (signoff/pending).
   * - R6
     - medium
     - Low gear with kp = 1/4 gives a bandwidth of 3.2 MHz, not near 2 MHz.
     - Low-gear kp = 5/32, and the model prints the bandwidth at each
       corner.
     - Covered in the logic: the default low-gear kp is 5/32 (40/256) in
       rtl/pll_ctrl.sv. Planned: model low_gear_bandwidth row.
   * - R7
     - medium
     - With 1.0 V peak differential swing the off device's V_CE and the on
       device's V_BC add to 1.89 V, past the model's 1.6 V limit.
     - Single-ended tank amplitude about 0.4 V with at most +0.3 V forward
       V_BC, V_BE taken at -40 C.
     - Covered: the dco bench prints vce_peak_v, vbc_peak_v and lv_stress_v
       at every corner.
   * - R8
     - medium
     - Benches and faults add up to about 250 CPU-minutes, over the
       30-minute aim of CI, and a long loop run came near the run limit.
     - The loop bench characterises only the codes that it needs. spe is
       held to 1 minute a sample by starting each step from a preset divider
       state. Faults aim at short benches.
     - The CI wall time on 8 cores is stated in the README. The loop bench
       itself is over its 20-minute budget (signoff/pending).

2. Findings of the Second Review
================================

A second reading of the plan found the cases in the table below. Each was
checked against the design as built, by the shortest run that shows it where
the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - medium
     - In lock the tap edge that changes the Gray count comes a stage delay
       before the ref edge that samples it, so at some corner jitter decides
       which count is sampled. A 256-cycle window then reads 1023 or 1025
       and a locked loop reports a slip, although a real slip is four counts.
     - From the start of low gear keep a running difference between the
       tap count and four times the reference count, and report a slip only
       when it moves by two or more counts.
     - Not built yet: fb_counter and the lock detector come with the
       sequencer. The rule stands in signoff/pending.
   * - S2
     - medium
     - The integrator recovers from the high-gear pull-in with a 16-cycle
       time constant, so a 64-cycle mean loaded at the shift is about 2 codes
       off and low gear then rings for hundreds of cycles.
     - The integrator is loaded with its mean over the last 16 cycles of the
       clean stretch, while the run test keeps its full window.
     - Covered: the gear-shift case of the filter testbench in tests/rtl,
       and the transistor loop run at tt. That run still starts low gear
       about one code off, for a reason of its own (doc/notes,
       low-gear-offset). The band hop part of the case comes with the
       sequencer (signoff/pending).
   * - S3
     - medium
     - After a warm start the band step was never measured and is zero, so
       a later band hop offsets the integrator by nothing and low gear rings
       at about 400 ps or loses lock.
     - The measured band step is a register, stored and restored with the
       coarse code and integrator. If it is zero at a warm start, the normal
       search runs.
     - Not built yet: the band hop and the register block come with the
       sequencer. The rule stands in signoff/pending.
