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

RESULTS_TABLE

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
`signoff/pending`.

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
