==========================================================
Behavioural settling run drifted on a shunted phase node
==========================================================

At slow and fast the loop bench settles the loop in a behavioural run of 90
reference cycles and then runs ten transistor cycles from its codes. The
settling run keeps the logic (through d_cosim), the bbpd schematic, the
reference driver and the clock-tree root. The DCO, cml_div2, cml_to_cmos,
clk_buffer, tspc_div16 and bias_gen are taken from benches/behavioural.

1. Cause
========

The earlier DCO model integrated its whole phase on one node at 1 V a cycle,
which reached 3,023 V after 90 cycles at fast. The option rshunt=1e10 of
signoff/pll.toml shunts that node as well, and its 10 Gohm took about 300 kHz
(1.2 fine codes) off the DCO by the end of the run. The droop grew by 3.2 kHz
a reference cycle, against the 3.8 kHz a cycle that low gear can slew, so
every decision came late and the phase drifted by 0.234 ps a cycle at fast.
With the leak removed, the event-driven dividers still put each fb edge on
the 5 ps time grid through their adc_bridges, which left 9.5 ps of scatter
peak to peak and 88% early decisions at fast, and the loop was not judged
locked. These figures are those of the review runs in the Design Review of
the Architecture, section 5 (E4).

2. Models
=========

No event, bridge or comparator lies between the DCO phase and fb. The models
of the settling run are listed in the table below.

.. list-table::
   :header-rows: 1

   * - block
     - model
     - taken from the corner
   * - dco
     - integrates only its deviation from dco_f_centre, 1 V a cycle, on the
       global node dco_deviation; 1/f^2 is a sum of bank-line weights, each
       line counted in proportion to its pin voltage
     - tuning table, tank amplitude
   * - cml_div2
     - CML levels, tanh(4 sin(pi phase))
     - none
   * - cml_to_cmos
     - rail to rail, same shape as cml_div2
     - none
   * - clk_buffer
     - inverted, same shape as cml_div2
     - none
   * - tspc_div16
     - fb is 0.5 (1 + tanh(k sin(2 pi phase / 32))), tap the same over 16,
       held low while div_rst is high
     - k from the fb edge (20% to 80%) of the first characterisation run
   * - bias_gen
     - 200, 100 and 100 uA, enabled by en
     - none

The bench measures the DCO tuning table at the corner (16 codes, each a
2.2 ns run), keeps its 1/f^2 shape, and sets the level and the scale of the
bank terms from its own two runs at the operating band. The table deck reads
its frequency after 0.7 ns and without the logic's loads, so its level sits
a few MHz away from the bench's runs. At the settled 4.000 GHz the deviation
node moves by the difference from dco_f_centre (0.5 MHz at fast), about
0.4 V over the run, where the shunt draws under 0.1 nA.

The bench prints the fit with its errors, as listed in the table below
(development runs of the loop bench at slow and fast, DCO schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - table's own miss at its check codes (kHz)
     - 3579
     - 993
   * - bench's level less the table's at the start code (MHz)
     - -5.42
     - -0.49
   * - scale of the bank terms
     - 1.0169
     - 1.0146
   * - fit against the bench's other runs, worst (kHz)
     - -3362 (coarse 36)
     - 716 (coarse 32)
   * - fit against the table, worst (MHz)
     - -14.9 (coarse 63)
     - 9.1 (coarse 0)
   * - fine step at the start code (kHz)
     - 209.0
     - 256.3

Every worst miss lies at least 5 coarse codes from the operating band, where
the settling run never goes.

3. Run time
===========

In the settling run the bank and control lines are driven through 1 kohm in
place of kit buffers, the tap counter flops are left out, and the early flop
is its 1.7 fF input load, because the behavioural blocks take the lines as
they come and drive tap from a source. The converter and buffer follow the
DCO phase rather than their inputs, because a tanh of the divider's output
sharpens the edges to a few ps and the solver then rejects about 13% of its
steps. The cost of 100 ns of the fast settling deck in scratch runs (not
kept) is listed in the table below.

.. list-table::
   :header-rows: 1

   * - settling deck
     - CPU-s for 100 ns
   * - kit drivers, tap and early flops, bias_gen schematic, converter and buffer on their inputs
     - 236
   * - lines through 1 kohm, no tap flops
     - 85
   * - also bias_gen behavioural
     - 61
   * - also the early flop as its input load
     - 44
   * - also converter and buffer on the DCO phase
     - 24

4. Results
==========

The settling run locks at both corners, and the bench prints locked 1 at
both. The figures are listed in the table below, from development runs of the
loop bench (signoff sim at each corner, commit aceefdc with these models; the
settling run behavioural with the bbpd schematic, the ten transistor cycles
with the extracted divider and converter). Two runs of each corner gave the
same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - low gear from cycle
     - 46
     - 49
   * - settling run, worst error over the last 32 cycles (ps)
     - 5.80
     - 1.20
   * - slope (ps a cycle)
     - -0.0035
     - -0.0014
   * - early decisions
     - 50.0%
     - 46.9%
   * - fine span
     - 1
     - 2
   * - settling run and its placement (CPU-minutes)
     - 4.4
     - 4.1
   * - ten transistor cycles, DCO cycles between fb edges
     - 32 to 32
     - 32 to 32
   * - 30 ps step pulled to (ps)
     - 5.42
     - 9.65
   * - model gap (%)
     - 6.07
     - 39.96
   * - whole bench (CPU-minutes)
     - 30.79
     - 30.12

5. Not done
===========

The two-run form is still over its 18 CPU-minutes a corner. In the first
run of each corner, made while other simulations shared the machine, the
characterisation and the detector ramp took 5.4 CPU-minutes at fast and 8.8
at slow (three bands searched), the tuning table 2.3 and 2.6, and the
transistor placement and ten cycles 21.5 and 17.5. The model gap at fast is
over its 20%. The settling run is not judged in segments, and the transistor run
repeats the 54 ns start of its own placement run.
