# sirel-lock

sirel-lock is a 2 GHz core-clock PLL for a many-core accelerator in IHP SG13G2.
It is an integer-N bang-bang digital PLL with gear shifting. A 125 MHz reference
is multiplied by 32 to a 4.0 GHz digitally controlled LC oscillator (DCO), a
transformer-feedback npn13G2 pair whose bases are driven from the secondary
through an RC base network. A CML divide-by-2 gives the 2 GHz output, and a
TSPC divide-by-16 returns 125 MHz to a StrongARM bang-bang phase detector. A
proportional-integral filter with two gears, in SystemVerilog, closes the loop
on the fine bank of the DCO.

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

Every figure below comes from a simulation of the schematic netlists (no layout
is drawn yet) with the IHP SG13G2 models. The block rows come from one run of
`signoff sim signoff/pll.toml dco spe duty` at the three corners of the
specification (tt: 1.20/1.80 V, 27 C; slow: ss, 1.14/1.71 V, 125 C; fast: ff,
1.26/1.89 V, -40 C), with 25 mismatch samples at tt where a row asks for them.
The loop rows come from the loop bench, `make loop`, at tt. Rows that the
model or the logic flow must give are not built yet and stand in
`signoff/pending`.

The specification rows and their results are listed in the table below.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest DCO frequency | at most 3.90 GHz | 3.572 | 3.414 | 3.750 | dco bench, schematic |
| highest DCO frequency | at least 4.10 GHz | 4.419 | 4.234 | 4.625 | dco bench, schematic |
| band overlap | at least 30% of the fine range | 66.9 | 62.4 | 72.8 | dco bench, schematic |
| fine step at 4.0 GHz | near 200 kHz | 215.7 | 205.2 | 237.4 | dco bench, schematic |
| tank THD (stretch) | at most 2% | 1.09 | 0.66 | 1.27 | dco bench, schematic |
| static phase error | within 20 ps | -6.0 | -4.1 | -4.1 | spe bench, schematic |
| static phase error, 3 sigma of 25 samples | within 20 ps | -14.8 to 3.7 | | | spe bench, schematic |
| output duty | 47 to 53% | 49.50 | 50.48 | 49.68 | duty bench, schematic |
| output duty, 3 sigma of 25 samples | 47 to 53% | 47.83 to 50.90 | | | duty bench, schematic |
| lock on transistors, typical | locked = 1 | 1 | | | loop bench, schematic |
| lock on transistors, every corner | locked = 1 | 1 | stops early | stops early | loop bench, schematic |
| total power, both supplies, locked | at most 40 mW | 14.06 | | | loop bench, schematic |

The loop bench rows come from the CI run of `benches/loop.py` at tt (the same
script that `make loop` runs) on the committed netlists. It finds coarse 23 and
fine 115 for 4.000 GHz (fine step 209 kHz at its 5 ps time step), starts in
high gear at a 50 ps phase error, and shifts to low gear at cycle 58. Over the
last 32 of its 105 reference cycles the detector phase error stays between
-3.3 and -12.4 ps (mean -8.4 ps, of which about -6 ps is the detector's own
offset). The run took 61.6 CPU-minutes on one core in CI, against a 20-minute
budget (`signoff/pending`), so CI stops the run at 0.9 us rather than the
planned 2.0 us.

The planned 2.0 us run, `make loop-long`, was run once at tt outside CI (141
CPU-minutes). It follows the same path to cycle 105. In low gear the error
keeps drifting, because the integrator loaded at the shift sits about one code
from the static code that the DCO needs and low gear corrects that at 1/64
code a cycle (`doc/notes/low-gear-offset.rst`). The error peaks at -16.1 ps at
cycle 145 and settles at +2.1 to +2.6 ps over the last 32 of its 242 cycles,
so locked = 1 there too. The figure below shows that run's detector phase
error and fine code at each reference edge, with the shift to low gear dashed
and the 32 judged cycles shaded. It was drawn by `doc/plots/lock_transient.py`
from the bench's `phase_error.txt` (with the `plot` extra of the Python
package installed).

![Lock transient at tt, 2.0 us loop bench run, schematic](doc/plots/lock_tt_long.png)

At slow and fast the loop bench stops in its characterisation, because its
tank preset stores too much coil current at the operating point
(`doc/notes/loop-tank-preset.rst`), so no loop has run there yet. Power counts the
analog blocks and the 17 kit buffers that drive the banks and controls, not
the synthesised logic.

The DCO bench also prints the device stress of finding R7 at the codes that
give 4.0 GHz. These figures are listed in the table below.

| figure | tt | slow | fast |
|---|---|---|---|
| tank amplitude, single-ended (V) | 0.345 | 0.289 | 0.368 |
| peak V_CE (V) | 1.472 | 1.404 | 1.511 |
| peak forward V_BC (V) | 0.234 | 0.193 | 0.232 |
| peak V_CE / V_BC over all codes (V) | 1.515 / 0.281 | 1.448 / 0.189 | 1.564 / 0.330 |
| largest thin-oxide stress (V) | 1.267 | 1.202 | 1.325 |
| DCO core power (mW) | 7.50 | 6.74 | 8.07 |

The forward V_BC at the top coarse codes at fast and the thin-oxide stress at
fast exceed their limits and stand in `signoff/pending`.


## 3. Use

Two commands do all set-up on a fresh clone. Each creates the Python virtual
environment in `.venv`, installs the project's packages and builds the
cosimulation library of the logic before it runs.

| command | what it does |
|---|---|
| `make check` | runs the tests (`pytest`: measurement code, filter and gear-shift testbench), the command that CI calls |
| `make loop` | runs the transistor loop bench at tt and prints its figures |
| `make dco`, `make spe`, `make duty` | runs one block bench at `CORNER` (default tt) |
| `make tables` | sweeps the gm/ID, ft and delay tables from the kit into `build/sizing` |
| `make signoff` | runs the whole sign-off of `signoff/pll.toml` |

The project needs the sign-off command `signoff`, installed on the machine. It
judges every row of the specification from the project's benches. Only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason. The other tools are ngspice
45 with its XSPICE `d_cosim`, Verilator, Icarus Verilog and the IHP SG13G2 kit
under `$PDK_ROOT`.

CI (`.ci/run`) builds the cosimulation library from source, runs `make check`,
then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. On a clean clone with an empty HOME it took 3,939 s
(66 minutes) of wall time on 8 cores and ended SIGNOFF OPEN. The loop bench
at tt is the longest item, and the runs at slow and fast stop early (see
above).

## 4. Layout of the Repository

The folders are listed in the table below.

| folder | contents |
|---|---|
| `analog/` | one leaf block a file, the parents `dco.spice` and `pll_analog.spice`, and the coil model |
| `rtl/` | `loop_filter.sv` and `pll_ctrl.sv` |
| `benches/` | the block and loop benches, the cosimulation wrapper and the behavioural blocks |
| `measure/` | edge times, frequency, phase error, duty cycle and THD from ngspice waveforms |
| `sizing/` | gm/ID, ft and inverter delay sweeps of the kit devices |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, `tests/rtl` testbench, `tests/cases` inputs written here |
| `doc/` | design review table and notes on design failures |
