# sirel-lock

sirel-lock is a 2 GHz core-clock PLL for a many-core accelerator in IHP SG13G2.
It is an integer-N bang-bang digital PLL with gear shifting. A 125 MHz reference
is multiplied by 32 to a 4.0 GHz digitally controlled LC oscillator (DCO), a
transformer-feedback npn13G2 pair whose bases are driven from the secondary
through an RC base network. A CML divide-by-2 gives the 2 GHz output, and a
TSPC divide-by-16 returns 125 MHz to a StrongARM bang-bang phase detector. A
proportional-integral filter with high, middle and low gears, in SystemVerilog,
closes the loop on the fine bank of the DCO, after a binary band search that
calibrates the coarse bank from a cold start.

`make check` builds the logic's cosimulation library and runs the tests, and
`make loop` runs the closed loop on transistors at `CORNER` (tt by default).
`make signoff` runs the project's sign-off, the `signoff` command installed
on the machine: it prints every row of `signoff/pll.toml` with its figure at
each corner, and its last line is SIGNOFF PASS only when every row is met.
SIGNOFF OPEN means that every item still failing stands in `signoff/pending`
with its reason, and only SIGNOFF PASS is signed off. The datasheet,
`doc/datasheet.rst`, states every row with its source and run, the power and
area of each block, and the changes from the original design.

## 1. Block Diagram

The blocks and the signals between them are shown below. Every analog block is
a hand-written SPICE subcircuit in `analog/`, and the logic is in `rtl/`.

```
               +----------+  early   +----------------------+
ref_clk ------>| bbpd     |--------->| pll_ctrl (logic)     |<--> cfg port, lock, cal_fail
           +-->|          |          | on ref_clk           |
           |   +----------+          +--+----------------^--+
           | fb, fbb       coarse, fine,|                | tap 250 MHz
           |               dco_en       v                |
           |                 +-----------------------+   |
           |                 | dco: core, coarse,    |   |
           |                 | fine, coil (4.0 GHz)  |   |
           |                 +-----------+-----------+   |
           |                             v               |
           |                   cml_div2 (2 GHz CML)      |
           |                             v               |
           |                   cml_to_cmos ---> clk_buffer ---> clk_out (2 GHz)
           |                             v               |
           +--------------------- tspc_div16 ------------+
                                (reset div_rst from pll_ctrl)
```

## 2. Results

Every figure below comes from the CI run of `signoff run signoff/pll.toml` on
commit a227d05 (clean clone, empty HOME), at the three corners of the
specification (tt: 1.20/1.80 V, 27 C; slow: ss, 1.14/1.71 V, 125 C, wcs; fast:
ff, 1.26/1.89 V, -40 C, bcs), with 25 mismatch samples at tt where a row asks
for them. A row that `signoff/pending` lists as failing is written as
failing. Transistor figures come from the schematic netlists, except for
cml_div2 and cml_to_cmos. Those two are drawn
(section 6) and simulated as their extracted layout, devices and wiring
capacitance, in every bench that holds them: the dco bench, where cml_div2
loads the tank, and the duty, loop and model benches. signoff's table calls
these figures schematic figures, because the other blocks are not drawn.
Model figures come from the edge-by-edge model with its parameters from block
runs of the same netlists at the same corner. Random jitter and phase noise
are estimates from the impulse sensitivity function and device noise. The
datasheet (`doc/datasheet.rst`, section 5) lists every row of the run.

The specification rows and their results are listed in the table below.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest DCO frequency (GHz) | at most 3.90 | 3.539 | 3.382 | 3.714 | dco bench, extracted divider |
| highest DCO frequency (GHz) | at least 4.10 | 4.362 | 4.180 | 4.562 | dco bench, extracted divider |
| band overlap (% of the fine range) | at least 30 | 67.8 | 59.9 | 74.0 | dco bench, extracted divider |
| fine step at 4.0 GHz (kHz) | near 200 | 224.5 | 197.0 | 247.6 | dco bench, extracted divider |
| tank THD (%, stretch) | at most 2 | 0.85 | 0.62 | 0.95 | dco bench, extracted divider |
| static phase error (ps) | within 20 | -2.93 | 0.96 | -2.15 | spe bench, schematic, on the loop's edges |
| static phase error, 3 sigma of 25 samples (ps) | within 20 | -8.16 to 1.83 | | | spe bench, schematic |
| output duty (%) | 47 to 53 | 49.66 | 50.37 | 50.05 | duty bench, extracted divider and converter |
| output duty, 3 sigma of 25 samples (%) | 47 to 53 | 48.30 to 50.97 | | | duty bench, extracted divider and converter |
| lock time from reset (us) | at most 30 | 23.81 | 25.33 | 21.01 | model bench, model |
| low-gear limit cycle at the output (ps pp) | at most 4 | 0.68 | 0.68 | 0.58 | model bench, model, noiseless run |
| low-gear bandwidth (MHz) | at most 12.5 | 4.17 | 3.58 | 4.63 | model bench, model, at the estimate's decision jitter |
| random jitter, 10 kHz to 62.5 MHz at the output (ps rms) | at most 1.5 | 0.298 | 0.387 | 0.276 | model bench, estimate, every source |
| DCO phase noise at 1 MHz (dBc/Hz, stretch) | at most -110 | -107.2 | -105.1 | -107.8 | model bench, estimate, missed |
| lock on transistors, typical | locked = 1 | 1 | | | loop bench, whole deck, extracted divider and converter |
| lock on transistors, every corner | locked = 1 | 1 | fails, see `signoff/pending` | fails, see `signoff/pending` | loop bench, two-run form from lock at slow and fast |
| model agreement, phase step (%) | at most 20 | fails, see `signoff/pending` | 4.51 | fails, see `signoff/pending` | loop bench, model against transistors |
| total power, both supplies (mW) | at most 40 | 20.74 | | | loop bench, analog power with the logic's 7.73 mW from the flow bench |
| logic bench failures | 0 | 0 of 35 cases | | | logic bench, RTL around the model |
| unknown outputs after reset | 0 | 0 of 53 bits | | | reset bench, Icarus |
| detailed-route violations of the logic | 0 | 0 | | | flow bench |
| setup slack with a 5% derate (ns) | at least 0 | | 0.251 | 1.147 | flow bench |
| hold slack with a 5% derate (ns) | at least 0 | | 0.213 | 0.059 | flow bench |

The project's own rows, from the same run, are listed in the table below.
They hold the repairs of the review of the first loop and the logic's own
budgets; the flow's rows have no process corner, and the flow times the kit's
slow and fast Liberty corners within its run.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| detector hysteresis (ps) | within 0.5 | 0.00 | 0.00 | 0.00 | hysteresis bench, schematic |
| tt loop's locked mean less the detector offset (ps) | within 0.5 | fails, see `signoff/pending` | | | loop bench, whole deck |
| peak V_CE, pair and tail, every searched code (V) | at most 1.6 | 1.417 | 1.537 | 1.407 | dco bench, extracted divider |
| peak forward V_BC, pair and tail, every searched code (V) | at most 0.3 | 0.241 | 0.257 | 0.243 | dco bench, extracted divider |
| largest thin-oxide stress (V) | at most 1.32 | 1.229 | 1.169 | 1.289 | dco bench, extracted divider |
| fine-bank gate settling after a 16-code step (ns) | at most 20 | 14.6 | 15.3 | 12.1 | dco bench, extracted divider |
| tank amplitude at 4.0 GHz, lowest over the band (V) | stated | 0.278, 0.240 | 0.277, 0.227 | 0.269, 0.240 | dco bench, extracted divider |
| ibias_dco (uA) | 172 to 231 | 204.0 | 182.4 | fails, see `signoff/pending` | bias bench, schematic |
| bias start after en (ns) | at most 250 | 109 | 142 | 80 | bias bench, schematic |
| bias start, one supply after the other, worse order (ns) | at most 1200 | 814 | 851 | 755 | bias bench, schematic |
| divider ratio at 3.4 and 4.6 GHz | 1.998 to 2.002 | 2.000 | 2.000 | 2.000 | duty bench, extracted divider and converter |
| latest bank line after the ref edge at the pin (ns) | at most 2.0 (slow), 1.2 (fast) | | 1.549 | 0.653 | flow bench, routed logic |
| flops of the routed logic | at most 350 | 485 | | | flow bench, missed |
| standard-cell area of the routed logic (um2) | at most 40,000 | 108,035 | | | flow bench, missed |
| logic power at tt, locked activity (mW) | at most 2.0 | 7.865 | | | flow bench, missed |
| setup slack at slow, the project's margin (ns) | at least 0.5 | | 0.251 | | flow bench, missed |
| flow CPU (minutes) | at most 10 | 8.12 | | | flow bench |

The DCO's tail current is set by the amplitude calibration: tail_dac scales
bias_gen's flat current, amp_det reads the tank against 0.25 and 0.30 V, and
the sequencer walks the DAC into that window before the band search, reads it
in every count of the search, walks it again at the chosen band when the tank
reads above the window there, and guards it in lock. The dco bench runs the
calibration on transistors, judges start-up from a small kick at the codes
where the tank is weakest, and takes the band over living codes only. The
crossing corners are in `doc/crossings.rst`, misses included. The block
benches have not been run there with the calibrated DCO (`signoff/pending`,
crossing_calibration). The model bench's cold starts lock at slow_cold and
fast_hot, worst 24.12 and 18.63 us (development runs on the logic and model
of fd65751, whose files the run on a227d05 shares,
`doc/notes/cold-start-band-amplitude.rst`).

### 2.1 Loop on Transistors

At tt the whole transistor deck, with the extracted divider and converter,
runs from a warm start in high gear at a 50 ps phase error, with the bank
lines from the logic's pins at the SDC's 1.6 ns budget at tt. It shifts to
low gear at cycle 53 and passes the lock test at cycle 84, with a worst error
of -2.49 ps, but its locked mean of -2.13 ps lies 0.91 ps from the detector
offset, which fails the project's 0.5 ps (`signoff/pending`,
detector_offset_in_loop). The run is paused at breakpoints and resumed in one
ngspice process, and it stops at its first locked window. The figure below
is from run CI ad11942, before the calibration, where the deck shifted at
cycle 57 and locked at cycle 88 with its mean 0.03 ps from the offset. It
shows the detector error and fine code at each reference edge, with the
change to low gear dashed and the judged window shaded. It was
drawn by `doc/plots/lock_transient.py` from that run's `phase_error.txt` and
lock_cycle (with the `plot` extra of the Python package installed).

![Lock transient at tt, loop bench, whole transistor deck, extracted divider and converter](doc/plots/lock_tt.png)

At slow and fast the two-run form is used. Its behavioural settling run has a
DCO that integrates only its phase deviation and follows the corner's
tuning table, and dividers, converter and buffer that are smooth functions
of that phase (`doc/notes/settle-fb-quantisation.rst`). Its behavioural DCO
is fitted to characterisation runs that carry the logic's input bridges, read
from 7 ns and include one at the operating codes
(`doc/notes/short-run-from-lock.rst`). Ten transistor cycles then run from
the settling run's lock in low gear with a 0.5 ps step. At slow the settling
run locks at cycle 80, and every one of the ten cycles decides early, so the
first decision does not oppose the step. At fast the bench stops at the
operating point of a characterisation run (`signoff/pending`,
lock_on_transistors). Before the calibration, in run CI ad11942, the ten
cycles passed at both corners.

The whole transistor deck, with the drawn blocks, was also run at slow and
fast by `make loop-whole` (outside CI, on commit 0bb22ff, before the
amplitude calibration), and it locks at both, as listed in the table below.
It takes more than the 30 CPU-minutes a corner at which the specification
lets the two-run form take its place, so CI runs the two-run form there.

| corner | low gear from cycle | last 32 cycles (ps) | mean (ps) | early | fine span | model gap (%) | power (mW) | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| slow | 45 | worst 1.33 | 0.91 | 59.4% | 2 | 28.78 | 14.30 | 35.3 |
| fast | 42 | worst -2.43 | -2.14 | 56.2% | 1 | 7.57 | 21.35 | 42.0 |

The power column of those older runs holds the plan's 2.0 mW for the logic.

The model's phase-step response is 4.51% of the step away from the
transistors' at slow, and the row fails at tt (25.57%) and at fast, where
the bench gives no value, against 20% (`signoff/pending`, model_agreement;
`doc/notes/model-agreement.rst`).

## 3. Loop Bench

The loop bench (`benches/loop.py`) first characterises the DCO on the whole
analog half at the deck's own 5 ps maximum step, finds the coarse band and
fine code for 4.000 GHz, measures the detector's offset with the hysteresis
bench's deck on the loop's own edges (fb at the fb-fbb crossing, ref behind
the loop's driver, wire, clock-tree root and early flop,
`doc/notes/detector-edges.rst`), and takes the logic delay (the
d_cosim delay of the logic's outputs) from the SDC's budget for the bank codes
at the corner, `bank_due_<corner>` in `flow/constraint.sdc` (2.0, 1.6 and
1.2 ns at slow, tt and fast), which the flow holds the routed logic to. The first characterisation starts its operating-point search from
bias_gen's own operating point, solved alone, and every later one from the
first one's point, because the whole deck's point is badly conditioned
(`doc/notes/loop-op-extracted.rst`); the `[spice]` options of
`signoff/pll.toml` add a 10 Gohm shunt from every node for the same reason.
The bias and DCO core then start from the operating point of that
characterisation, with a 0.4 V / coil_q tank kick, and a placement run finds
the fb edges. The first reference edge is placed 50 ps ahead of the first fb
edge that follows two periods within 1% of the reference period, and the
logic warm-starts in high gear at the characterised codes.

The logic's pins are loaded and driven as in silicon: ref drives a kit
clock buffer, early a kit flop, tap the pin capacitance of the counter's flop
clock and inverter input from the kit's Liberty, and every code net carries
10 fF of route. The SDC's budget is the arrival at the logic's output pin,
whose own buffer the flow's timing already holds, so each bank and control
net is driven from that time through the drive resistance of the kit's
buf_1, the slope of its Liberty delay over load at the corner (2.51, 4.04 and
1.64 kohm at tt, slow and fast, `model/pins.py`). Kit buffers on those nets
had added their own delay after the budget and about a third of the deck's
device evaluations (`doc/notes/loop-runtime.rst`). Power counts both
supplies over the judged window, and the synthesised logic's share is the
flow bench's 7.730 mW at tt, from the switching of a locked run (section
4.1).

Each run is bounded by the model's shift to low gear for the same start, plus
32 cycles and a margin of 24, and its figures come from the first window of 32
reference cycles that passes the lock test of `measure/lock.py`
(`doc/notes/loop-runtime.rst`). The settling run at slow and fast and the
whole deck at tt are run in segments, paused at breakpoints and resumed in
one ngspice process, and stop there. A run that reaches its bound unlocked
prints locked = 0 with its last window. In a window every
cycle must be in low gear with one fb edge in its period, the detector error
must stay within 20 ps, its least-squares slope must be under 0.05 ps a
cycle, 25% to 75% of the decisions must be early, and the fine code may span
at most 2 codes. The bench fails when its first error is more than 10 ps from
the preset.

model_gap_pct is the largest difference between the model's and the
transistors' detector error over the first 16 reference cycles after the
phase step (10 at slow and fast), as a share of the step. The model runs the
same warm start (codes, gear, step) with its parameters from the same
characterisation, and with the detector offset, the local fine step and the
fine bank's dead time and settling that model_gap measures at the operating
code (`doc/notes/model-agreement.rst`).

At slow and fast the whole deck takes more than 30 CPU-minutes (35 and 42 on
the drawn blocks), so two runs serve in its place. The settling run replaces
the DCO, bias_gen, cml_div2, cml_to_cmos, clk_buffer and tspc_div16 with
behavioural models. The DCO integrates its phase deviation from a 1/f^2
fit of the corner's tuning table, anchored on the bench's own runs at the
operating band, and the dividers are tanh functions of that phase whose fb
edge matches the transistor divider's. It runs from the same warm start
until it is judged locked or reaches its bound. Ten reference cycles then run
on transistors alone from that lock: low gear, the settling run's integrator
and sigma-delta residue (replayed through the RTL from the run's own
decisions, which must give the run's codes at every edge), and the
reference placed 0.5 ps late of the detector offset. They must show exactly
32 DCO cycles a period, every error within 20 ps, both decisions, a first
decision against the step with a correction of the right sign, and a drift
at the held code within 0.25 code of the behavioural DCO's
(`measure/short_run.py`, `doc/notes/short-run-from-lock.rst`). A second set
of ten cycles from the settled codes in high gear with a 30 ps step serves
model_gap. `make loop-whole CORNER=slow` runs the whole deck there instead.

## 4. Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, all on
ref_clk except the tap counter. Its modules are listed in the table below.

| module | function |
|---|---|
| `pll_ctrl` | top, analog interface and register port |
| `pll_sequencer` | start-up, gear changes, band hop, restart and warm start |
| `amp_control` | tail DAC code, amplitude calibration, reads of the search and guard in lock |
| `band_search` | binary coarse search, one-band corrections and fine set |
| `fb_counter` | count of both tap edges, Gray output and synchroniser, slip test |
| `loop_filter` | PI filter with three gears and the sigma-delta of the fine fraction |
| `fine_decoder` | fine code to 4 binary and 15 unary lines, one flop a line |
| `lock_detector` | lock and loss of lock |
| `pll_regs` | control and status registers |

The register map is in `doc/registers.rst`. The logic passes Verilator
`-Wall` with no waiver and synthesises in Yosys (`read_slang`) with no latch,
both checked by `make check`. The logic bench (`benches/logic.py`) closes the
loop around the edge-by-edge model with fixed tt parameters
(`tests/cases/logic_tt.json`, written by `benches/logic/nominal.py`), and the
reset bench (`benches/reset.py`) runs pll_ctrl from reset in Icarus with X on
every input but rst_n.

### 4.1 Implementation Flow

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow, with a
configuration and an SDC of the project's own in `flow/` and the flow's
Makefile as installed. The flow repairs and times the slow and fast corners
with a 5% on-chip variation derate. The SDC holds ref_clk at 125 MHz and the
tap clock at 250 MHz, whose Gray count reaches the ref domain under a 4 ns
bound, the register port's delays, and the analog interface: early from the
detector's kit flop on the falling ref edge, and the bank lines due 2.0 ns
after the ref edge at the pin at slow and 1.2 ns at fast (`bank_due_slow`,
`bank_due_fast`, with 1.6 ns stated for tt). The loop deck and the model take
that budget as the logic's delay at the corner. The bench `flow` of
`signoff/pll.toml` runs the script and reads the flow's own reports,
including each corner's latest bank line.

Only the decision path closes in one cycle: early selects among fine-code
candidates formed from registers for both outcomes, and every other test
reads it from a flop a cycle later. The middle gear's mean is divided
serially, gains are a mantissa and a shift, and one decision window serves
the shift and lock tests (`doc/notes/lean-middle-gear.rst`,
`doc/notes/lean-logic-flow.rst`). The first logic missed setup at slow by
0.986 ns in 163,047 um2 with 722 flops (CI 3fea5f2). In run CI a227d05 the
logic routed with no violation in 108,035 um2 with 485 flops, met setup at
slow (+0.251 ns) and fast (+1.147 ns) and hold at both, and put the bank
lines 1.55 ns (slow) and 0.65 ns (fast) after the ref edge. The worst path at
slow is a bank output, whose clock tree takes 0.9 ns of the budget. The
project's own budgets for flops (350), area (40,000 um2), power (2.0 mW)
and setup margin (+0.5 ns) are missed and stand in `signoff/pending` with
their attempts. Global routing leaves Metal2 to the pin vias, pin access
keeps one access point per cell pin, and detailed routing reuses the stored
access points, which cut the flow bench from 38.15 CPU-minutes in CI to 6.80
in run CI ad11942 (8.12 in run CI a227d05), within its 10
(`doc/notes/flow-cpu.rst`).

The routed logic's power comes from the routed netlist with its extracted
wiring and the switching of a locked loop: the flow bench simulates
`6_final.v` with the kit's cell models through lock under the logic bench's
loop, checks that every port and flop follows the RTL, dumps 2,048 locked
reference cycles and gives them to OpenSTA. Run CI a227d05 gives 7.865 mW at
tt (1.20 V). Run CI ad11942, before the calibration, gave 6.24 mW at slow
(1.08 V), 9.53 mW at fast (1.32 V) and 7.73 mW at tt, against 12.19 mW at
tt on the first logic. Nine
tenths of it is the flops' clock pins and the clock tree. The simulation has
no delays, so glitch power is not counted. The loop's power takes the tt
figure of the flow (7.730 mW) in place of the plan's 2.0 mW. Most of the flow's CPU time is detailed
routing.

## 5. Model

The edge-by-edge model in `model/` closes the loop around the unchanged RTL
under cocotb and Icarus. The DCO period follows 1/f^2 as the sum of the bank
lines' weights, fitted to a tuning table that the model bench measures at the
corner. Divider counts and delays come from a divider run, and the detector's
offset and hysteresis from the hysteresis bench's deck on the divider's own
fb and fbb. The logic delay is the SDC's budget for the bank codes at the
corner (`flow/constraint.sdc`, read by `model/budget.py`) plus the fine bank's
dead time, and the local fine step and the bank's gate settling come from a
step run at the operating code. The tank amplitude follows (A_32 + step x
(code - 32)) x (f / 4.0 GHz)^power, with the step from amplitude runs at two
tail_dac codes at the operating codes and the power from a run at coarse 32,
fine 128, where the calibration walk sets the DAC (at coarse 0, fine 128 where
that lies within 3% of the band's frequency). amp_det's thresholds come from
its own deck. The DCO start delay (20 ns) is still a
stated value. The model bench runs 24 cold starts (8 start phases, banks at 0.9,
1.0 and 1.1 of their capacitance) and prints the worst lock time, the
low-gear limit cycle at the output from a noiseless run and the low-gear
bandwidth from the model's jitter transfer. `doc/notes/edge-model.rst` holds its
equations and limits.

The same bench then estimates the DCO's phase noise and the random jitter,
because ngspice has no periodic noise analysis. Twenty 2 fC charge kicks
across the period in one transient of the DCO deck, each read against an
unkicked run, give the impulse sensitivity function with q_max = C x V_peak,
and .noise at 32 bias points of the cycle gives each device's noise into the
tank. The DCO's phase noise goes through the linearised low-gear transfer,
together with a reference floor of -150 dBc/Hz and the white jitter that the
detector and each clock-path block add at their edges (.noise frozen at the
edge, over its slew), into the rms jitter at the 2 GHz output. The transfer
is taken at the decision jitter that the estimate itself gives. The figure
below shows each source at tt (development run on 158f30e, drawn by
`doc/plots/phase_noise.py`; the note Random Jitter by Source has slow and
fast).
The base network, and in it the two 250 ohm base stoppers, is the largest
source, and the DCO misses the stretch row by 4.5 dB at tt
(`doc/notes/noise-estimate.rst`).

![Phase noise by source at tt, an estimate](doc/plots/phase_noise_tt.png)

## 6. Layout

cml_div2 and cml_to_cmos, which set the output duty, are drawn. Each has a
short gdstk script, `layout/cml_div2.py` and `layout/cml_to_cmos.py`, that
places the kit's devices (drawn by the kit's PCells through KLayout,
`layout/pcells.py`) and draws the wires, with the reason for each floorplan
choice beside it. `make layout` writes `build/gds/CELL.gds`; no GDS is
committed. The coil stays a pi model outside the drawn cells.

Each drawn block has a configuration of its own, `signoff/cml_div2.toml` and
`signoff/cml_to_cmos.toml` (kind analog, the corners of the loop in
`signoff/cml.limits.toml`), on which signoff runs KLayout DRC, Magic and
netgen LVS and capacitance extraction, and one row on the block alone, run on
its extracted netlist. `signoff/pll.toml` names both as drawn cells, so every
bench that holds them simulates the extracted netlist; the routes between
blocks stay as wire loads in `analog/pll_analog.spice`. The figures of the CI
run on commit 8170873 are listed in the table below; both configurations
ended SIGNOFF PASS.

| block | DRC | LVS | area (um2) | wiring (fF) | row | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| cml_div2 | no violation | 23 devices and 7 ports match | 2081 | 177.3 | output swing at 4.6 GHz with 0.239 V of tank, at least 500 mV | 816 | 654 | 924 |
| cml_to_cmos | no violation | 26 devices and 6 ports match | 994.5 | 61.4 | duty into clk_buffer behind the schematic divider, 48.5 to 51.5% | 49.55 | 50.30 | 50.04 |

Area is signoff's `CELL.area_um2` and wiring its `CELL.wiring_fF`, both from
the extracted layout. A planted fault in the divider's script,
`tests/faults/layout_slave_via_missing.patch`, leaves out the Via3 of three
slave latch columns; LVS catches it on every CI run. The pictures below were
drawn from the GDS by `doc/plots/layout.py` (`make plots`, with KLayout's
Python module from `$PYTHON_EXE`). The duty bench at the six crossing corners
on the drawn blocks is in `doc/crossings.rst`, section 3.2.

![Layout of cml_div2](doc/plots/cml_div2_layout.png)

![Layout of cml_to_cmos](doc/plots/cml_to_cmos_layout.png)

## 7. Use

Two commands do all set-up on a fresh clone. Each creates the Python virtual
environment in `.venv`, installs the project's packages and builds the
cosimulation library of the logic before it runs.

| command | what it does |
|---|---|
| `make check` | runs the tests (`pytest`: measurement code, lock judgement, model, DCO bench helpers, RTL testbench, Verilator lint and Yosys latch check), the command that CI calls |
| `make loop` | runs the loop bench at `CORNER` (default tt) |
| `make loop-whole CORNER=slow` | runs the whole transistor deck at slow or fast in place of the two-run form |
| `make loop-behavioural` | runs the loop bench with the DCO and dividers behavioural |
| `make loop-long` | runs the tt loop for 240 reference cycles |
| `make dco`, `make spe`, `make duty` | runs one block bench at `CORNER` |
| `make layout` | draws the divider and converter into `build/gds` |
| `make plots` | draws the layout pictures of `doc/plots` from the GDS |
| `make crossings` | runs the block benches at the crossing corners (`doc/crossings.rst`) |
| `make flow` | runs the logic through the stock OpenROAD flow and prints its slack and violations |
| `make power` | runs the power bench by block at tt (`benches/power.toml`) |
| `make spectrum` | runs the tank spectrum bench with and without the RC base network at tt, and draws its plot |
| `make tuning`, `make lock-model` | run the dco or model bench at `CORNER` and draw the tuning curves or a cold start of the model |
| `make tables` | sweeps the gm/ID, ft and delay tables from the kit into `build/sizing` |
| `make signoff` | runs the whole sign-off of `signoff/pll.toml` |

The project needs the sign-off command `signoff`, installed on the machine. It
judges every row of the specification from the project's benches. Only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason. The other tools are ngspice
45 with its XSPICE `d_cosim`, Verilator, Icarus Verilog, Yosys, KLayout, Magic,
netgen and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are
numpy, numba, cocotb and gdstk, and matplotlib for the plots.

CI (`.ci/run`) builds the cosimulation library and the layout from source,
runs `make check`, then `signoff run` on every configuration in `signoff/`, prints
`signoff/pending`, and prints its wall time and the CPU minutes of everything
it ran. On a clean clone of commit 0bb22ff with an empty HOME the run took
2,852 s of wall time and 196.3 CPU-minutes on 8 cores. cml_div2 and
cml_to_cmos ended SIGNOFF PASS, with the layout fault caught, and pll ended
SIGNOFF OPEN, with its three faults caught. The run on commit 7b463c6 ended
the same way in 2,995 s and 204.2 CPU-minutes. With the flow and the noise
estimate, the clean-clone run on commit dfd0c56 took 3,575 s and
270.1 CPU-minutes. With the loop runs bounded by the model and the measured
model parameters, the clean-clone run on commit 3fea5f2 took 4,548 s and
268.3 CPU-minutes, with the same SIGNOFF lines and the three faults of pll
caught. With the lean logic, the clean-clone run on commit e511f09 took
4,257 s and 236.1 CPU-minutes, and a later one on a4decfa 4,597 s and
255.2 (both on commits that did not land; their executed files are those of
05d940e). With the tt deck stopped at its first locked window, the flow's
routing settings and the noise sources, the clean-clone run on commit
4257bf3 took 2,974 s and 171.6 CPU-minutes, and the run on commit 8170873,
whose run from lock is judged on its first acting decision, 3,038 s and
174.3 CPU-minutes, both with the same SIGNOFF lines and the three faults
caught. In the run on 8170873 the loop took 33.8 CPU-minutes at tt and 20.0
and 21.6 at slow and fast, the flow 13.6 and the model bench 5.4 to 5.6 a
corner. A third run on commit 4d61560, whose executed files are those of
8170873, took 3,553 s and 192.0 CPU-minutes (the tt loop 39.2). With the
bank lines driven from the logic's pins and one pin access point per cell
pin in the flow, the clean-clone run on commit ad11942 took 2,720 s and
158.4 CPU-minutes, with the same SIGNOFF lines and the three faults caught:
the loop 26.68 at tt and 15.47 and 15.50 at slow and fast, the model bench
5.57 to 5.82 a corner and the flow 6.80, each within its line of the bench
budget, the dco bench 9.2 to 9.7 minutes of wall time a corner against its
9 CPU-minutes, and the faults 587 s of wall time. The faults and drawn
configurations are still over their 10 CPU-minutes, because the fault on the
model bench reruns the noise estimate at every corner, and the wall time,
45.3 minutes, is over the aim of 30 and just over 45
(`signoff/pending`, ci_cpu_budget). The clean-clone run on commit 2fb0810,
whose changes are text and the lock plot, gave the same figures and SIGNOFF
lines in 2,516 s and 146.9 CPU-minutes (the tt loop 25.58). With the
amplitude calibration the clean-clone run on commit a227d05 took 5,884 s and
334.9 CPU-minutes, with the same SIGNOFF lines and the three faults caught,
while a development run of the dco bench shared the machine for its first 20
minutes: the dco bench 28.9 to 31.6 CPU-minutes a corner, the model bench
13.0 to 14.9 and its fault's reruns 14.6 to 17.2, the loop 52.3 at tt and
32.0 at slow, and the flow 8.1. The run on commit 0ab219d, alone on the
machine, took 4,208 s and 255.0 CPU-minutes with the same SIGNOFF lines and
faults: the dco bench 22.1 to 24.8 CPU-minutes a corner, the model bench 9.5
to 11.0 and its fault's reruns 10.1 to 12.4, the loop 37.5 at tt and 25.1 at
slow, and the flow 6.9. That is far over the budget and over 45 minutes
(`signoff/pending`, ci_cpu_budget).

## 8. Layout of the Repository

The folders are listed in the table below.

| folder | contents |
|---|---|
| `analog/` | one leaf block a file, the parents `dco.spice` and `pll_analog.spice`, and the coil model |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's configuration and constraints for the stock OpenROAD flow, and its script |
| `model/` | the edge-by-edge model, its block runs and its cocotb harness |
| `benches/` | the block, model, loop, logic and reset benches, the cosimulation wrapper and the behavioural blocks |
| `measure/` | edge times, frequency, phase error, duty cycle, THD, the lock judgement, and the ISF, phase-noise and jitter sums |
| `sizing/` | gm/ID, ft and inverter delay sweeps of the kit devices |
| `layout/` | the layout scripts of the drawn blocks and the kit PCell call |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, `tests/rtl` testbench, `tests/cases` inputs written here, `tests/faults` planted bugs |
| `doc/` | datasheet, design review table, register map, crossing runs, area estimate, plots with their generators and notes on design failures |
