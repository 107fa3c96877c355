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
the commit that added this table's benches (clean clone, empty HOME), at the
three corners of the specification (tt: 1.20/1.80 V, 27 C; slow: ss,
1.14/1.71 V, 125 C, wcs; fast: ff, 1.26/1.89 V, -40 C, bcs), with 25 mismatch
samples at tt where a row asks for them. Transistor figures come from the
schematic netlists, since no layout is drawn yet. Model figures come from the
edge-by-edge model with its parameters from block runs of the same schematics
at the same corner. Random jitter and phase noise are not estimated yet.

The specification rows and their results are listed in the table below.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest DCO frequency (GHz) | at most 3.90 | 3.540 | 3.386 | 3.714 | dco bench, schematic |
| highest DCO frequency (GHz) | at least 4.10 | 4.360 | 4.178 | 4.559 | dco bench, schematic |
| band overlap (% of the fine range) | at least 30 | 67.8 | 61.2 | 73.7 | dco bench, schematic |
| fine step at 4.0 GHz (kHz) | near 200 | 225.2 | 205.3 | 244.0 | dco bench, schematic |
| tank THD (%, stretch) | at most 2 | 1.08 | 0.39 | 1.41 | dco bench, schematic |
| static phase error (ps) | within 20 | -6.05 | -1.75 | -3.74 | spe bench, schematic |
| static phase error, 3 sigma of 25 samples (ps) | within 20 | -14.44 to 1.79 | | | spe bench, schematic |
| output duty (%) | 47 to 53 | 49.58 | 50.32 | 50.16 | duty bench, schematic |
| output duty, 3 sigma of 25 samples (%) | 47 to 53 | 48.29 to 51.11 | | | duty bench, schematic |
| lock time from reset (us) | at most 30 | 17.09 | 13.90 | 13.06 | model bench, model |
| low-gear limit cycle at the output (ps pp) | at most 4 | 1.89 | 0.80 | 0.87 | model bench, model |
| low-gear bandwidth (MHz) | at most 12.5 | 3.03 | 3.88 | 4.38 | model bench, model |
| random jitter (ps rms) | at most 1.5 | not estimated | | | pending |
| lock on transistors, typical | locked = 1 | 1 | | | loop bench, whole deck, schematic |
| lock on transistors, every corner | locked = 1 | 1 | 1 | 0 | loop bench, two-run form at slow and fast, schematic |
| model agreement, phase step (%) | at most 20 | 17.9 | 6.98 | 59.6 | loop bench, model against schematic |
| total power, both supplies (mW) | at most 40 | 17.64 | | | loop bench, schematic, with the logic's 2.0 mW estimated |
| logic bench failures | 0 | 0 of 16 cases | | | logic bench, RTL around the model |
| unknown outputs after reset | 0 | 0 of 46 bits | | | reset bench, Icarus |

The project's own rows, from the same run, are listed in the table below.
They hold the repairs of the review of the first loop.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| detector hysteresis (ps) | within 0.5 | 0.00 | 0.15 | 0.00 | hysteresis bench, schematic |
| peak V_CE, pair and tail, every searched code (V) | at most 1.6 | 1.435 | 1.267 | 1.548 | dco bench, schematic |
| peak forward V_BC, pair and tail, every searched code (V) | at most 0.3 | 0.202 | 0.089 | 0.298 | dco bench, schematic |
| largest thin-oxide stress (V) | at most 1.32 | 1.231 | 1.166 | 1.302 | dco bench, schematic |
| fine-bank gate settling after a 16-code step (ns) | at most 20 | 14.1 | 15.1 | 12.1 | dco bench, schematic |
| tank amplitude at 4.0 GHz, lowest over the band (V) | stated | 0.307, 0.250 | 0.204, 0.120 | 0.370, 0.337 | dco bench, schematic |
| ibias_dco (uA) | 172 to 231 | 201.5 | 180.7 | 227.6 | bias bench, schematic |
| bias start after en (ns) | at most 250 | 109 | 142 | 80 | bias bench, schematic |
| divider ratio at 3.4 and 4.6 GHz | 1.998 to 2.002 | 2.000 | 2.000 | 2.000 | duty bench, schematic |

The fast corner's V_BC leaves 2 mV of margin, and the slow corner's band
bottom has 0.12 V of tank amplitude, because one flat tail current serves
every corner (`signoff/pending`, tail_dac). The crossing corners are in
`doc/crossings.rst`, misses included.

### 2.1 Loop on Transistors

At tt the whole transistor deck runs from a warm start in high gear at a
50 ps phase error (first error 49.98 ps). It shifts to middle gear at cycle
20 and to low gear at cycle 39, and over the last 32 of its 85 reference
cycles the detector error stays between -3.2 and -2.8 ps (mean -3.02 ps),
with a slope of 0.003 ps a cycle, 59% early decisions and a fine span of one
code. The run took 32.8 CPU-minutes. The figure below shows its detector
error and fine code at each reference edge, with the change to low gear
dashed and the 32 judged cycles shaded. It was drawn by
`doc/plots/lock_transient.py` from the bench's `phase_error.txt` (with the
`plot` extra of the Python package installed).

![Lock transient at tt, loop bench, whole transistor deck, schematic](doc/plots/lock_tt.png)

At slow the behavioural settling run locks (worst 9.6 ps, slope 0.032 ps a
cycle, 44% early), and the ten transistor cycles from its codes show 32 DCO
cycles in every reference period and pull a 30.0 ps step to 9.8 ps with a
lower fine code. At fast the ten transistor cycles do the same (29.96 to
3.36 ps), but the settling run is not judged locked after 90 cycles (slope
-0.071 ps a cycle, 3% early), because the behavioural dividers place each fb
edge on the 5 ps time grid (`doc/notes/settle-fb-quantisation.rst`). Each
two-run corner took about 28 CPU-minutes. The model's phase-step response at
fast is 59.6% of the step away from the transistors', because the model takes
its detector offset from a ramp of bbpd alone (-1.05 ps), which leaves out the
divider's fb/fbb skew (the hysteresis bench, with the divider, gives -4.0 ps),
so the model's detector flips one cycle early. Both fast rows stand in
`signoff/pending`.

## 3. Loop Bench

The loop bench (`benches/loop.py`) first characterises the DCO on the whole
analog half at the deck's own 5 ps maximum step, finds the coarse band and
fine code for 4.000 GHz, measures the detector's offset with the model's
detector ramp, and takes the logic delay from a kit flop's clock-to-Q at the
corner. The bias and DCO core then start from the operating point of that
characterisation, with a 0.4 V / coil_q tank kick, and a placement run finds
the fb edges. The first reference edge is placed 50 ps ahead of the first fb
edge that follows two periods within 1% of the reference period, and the
logic warm-starts in high gear at the characterised codes.

The logic's inputs are loaded as in silicon: ref drives a kit clock buffer,
early a kit flop and tap two toggling kit flops, every code net carries
10 fF of route, and the bank and control nets are driven by kit buffers.
Power counts both supplies over the judged window, and the synthesised
logic's 2.0 mW is the plan's estimate until the implementation flow reports
it.

Lock is judged over the last 32 reference cycles by `measure/lock.py`. Every
cycle must be in low gear with one fb edge in its period, the detector error
must stay within 20 ps, its least-squares slope must be under 0.05 ps a
cycle, 25% to 75% of the decisions must be early, and the fine code may span
at most 2 codes. The bench fails when its first error is more than 10 ps from
the preset.

model_gap_pct is the largest difference between the model's and the
transistors' detector error over the first 16 reference cycles after the
phase step (10 at slow and fast), as a share of the step. The model runs the
same warm start (codes, gear, step) with its parameters from the same
characterisation.

At slow and fast the whole deck would take more than 45 CPU-minutes, so two
runs serve in its place. The settling run replaces the DCO, cml_div2 and
tspc_div16 with behavioural models fitted to the corner's characterisation
(frequency, coarse and fine steps, amplitude and fb edge rate) and runs 90
cycles from the same warm start. Ten reference cycles then run on transistors
alone from the settled codes with a 30 ps phase step. They must show exactly
32 DCO cycles between fb edges and an error driven towards zero by a lower
fine code. `make loop-whole CORNER=slow` runs the whole deck there instead.

## 4. Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, all on
ref_clk except the tap counter. Its modules are listed in the table below.

| module | function |
|---|---|
| `pll_ctrl` | top, analog interface and register port |
| `pll_sequencer` | start-up, gear changes, band hop, restart and warm start |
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

## 5. Model

The edge-by-edge model in `model/` closes the loop around the unchanged RTL
under cocotb and Icarus. The DCO period follows 1/f^2 as the sum of the bank
lines' weights, fitted to a tuning table that the model bench measures at the
corner. Divider counts and delays come from a divider run, and the detector's
offset and hysteresis from a ramp of bbpd. The reference jitter at the
detector (0.5 ps rms), the DCO start delay (20 ns) and the logic delay
(100 ps) are stated values. The model bench runs 24 cold starts (8 start
phases, banks at 0.9, 1.0 and 1.1 of their capacitance) and prints the worst
lock time, the low-gear limit cycle at the output and the low-gear bandwidth
from the model's jitter transfer. `doc/notes/edge-model.rst` holds its
equations and limits.

## 6. Use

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
| `make crossings` | runs the block benches at the crossing corners (`doc/crossings.rst`) |
| `make tables` | sweeps the gm/ID, ft and delay tables from the kit into `build/sizing` |
| `make signoff` | runs the whole sign-off of `signoff/pll.toml` |

The project needs the sign-off command `signoff`, installed on the machine. It
judges every row of the specification from the project's benches. Only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason. The other tools are ngspice
45 with its XSPICE `d_cosim`, Verilator, Icarus Verilog, Yosys and the IHP
SG13G2 kit under `$PDK_ROOT`. The Python packages are numpy, numba and cocotb.

CI (`.ci/run`) builds the cosimulation library from source, runs `make check`,
then `signoff run` on every configuration in `signoff/`, prints
`signoff/pending`, and prints its wall time and the CPU minutes of everything
it ran. On a clean clone with an empty HOME the last full run took 2,752 s
of wall time and 190.1 CPU-minutes on 8 cores and ended SIGNOFF OPEN, with
its three faults caught.

## 7. Layout of the Repository

The folders are listed in the table below.

| folder | contents |
|---|---|
| `analog/` | one leaf block a file, the parents `dco.spice` and `pll_analog.spice`, and the coil model |
| `rtl/` | the logic, one module a file |
| `model/` | the edge-by-edge model, its block runs and its cocotb harness |
| `benches/` | the block, model, loop, logic and reset benches, the cosimulation wrapper and the behavioural blocks |
| `measure/` | edge times, frequency, phase error, duty cycle, THD and the lock judgement |
| `sizing/` | gm/ID, ft and inverter delay sweeps of the kit devices |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, `tests/rtl` testbench, `tests/cases` inputs written here, `tests/faults` planted bugs |
| `doc/` | design review table, register map, crossing runs and notes on design failures |
