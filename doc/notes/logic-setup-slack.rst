==========================================
Logic missed its period at the slow corner
==========================================

Cause
=====

The first logic met its 8 ns period nowhere in the stock flow: -13.87 ns at
slow and -3.44 ns at fast with the 5% derate (CI run on dfd0c56). The middle
gear divided a selected span sum by its length within one reference cycle,
and the decision early, which the detector retimes on the falling ref edge,
had half a period to pass the filter's two adders, the span sums and the
divider.

Attempts
========

1. Flow settings alone (CI run on dfd0c56). Hold margin, cluster size and
   repair after the clock tree closed hold, but no setting or true
   constraint reached the divider's -10.48 ns register-to-register path.

2. RTL restructure with the behaviour kept cycle for cycle (development run
   of ``flow/run.sh`` on 702aa54, 2 threads). Every result that depends on
   early is now computed for both outcomes from the registers, and early
   only selects at the flops. The divider became a multiply by a tabled
   reciprocal, ceil(2^19 / length), which gives the truncated quotient for
   every sum and length that a span can have (``span_mean_tb``, 2,359,296
   cases). The gear's gains are chosen by one-hot flops set from the next
   state, the integrator step, the proportional kick and the span reference
   share one multi-operand sum, and the landing code and the kick share
   another. The RTL testbench and the logic bench print the same lines as
   before. Worst setup slack became -0.83 ns at slow and +0.95 ns at fast,
   hold +0.221 and +0.064 ns, with no routing violation. The failing paths
   at slow are the span sums (gear flops through the filter sum into the
   span accumulators and span_mean), the fine decoder (through the dither),
   the middle-gear estimate into the centre register, and the coarse output
   port behind its manual mux. The cell area grew from about 103,000 to
   141,900 um^2, and detailed routing took 89 of the run's 111 CPU-minutes.

3. Gains and port lines from flops (development run of ``flow/run.sh`` on
   the RTL of commit b8d12c0, 2 threads). The register block
   registers kp and ki of the next gear and the coarse lines from the values
   that the registers and the sequencer take on the same edge, so the
   filter's sums start at flops rather than behind the gain select. The fine
   decoder applies the manual code after its thermometer, and the
   sequencer's next state is formed for both outcomes of the decision with
   early selecting last. The RTL testbench and the logic bench print the
   same lines as before, and all 26 RTL mutants are still killed. Worst
   setup slack became -0.094 ns at slow and +1.089 ns at fast, hold +0.226
   and +0.067 ns, with no routing violation, 13,107 cells in 163,648 um^2.
   The power step of the flow bench was not run on this tree.

The next RTL, 593e9b3, changed only the forward of the manual coarse code in
the register block (``doc/notes/reset-manual-coarse.rst``). The flow bench in
the CI run on 3fea5f2 then gave -0.986 ns at slow and +1.091 ns at fast, hold
+0.207 and +0.058 ns, 13,258 cells in 163,047 um^2, with the worst path from
``registers.ki[0]`` into ``sequencer.cycle_sum[29]``. Three runs of the same
RTL with placement padding gave -0.892 to -1.409 ns
(``doc/notes/flow-cpu.rst``), so the slow slack of this logic moves by most
of a nanosecond with placement, and attempt 3's -0.094 ns was not a margin.

Fix
===

Not closed at slow. ``setup_slack_slow`` stays in ``signoff/pending`` with
the figure of its latest run.
