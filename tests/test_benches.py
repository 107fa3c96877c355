# ==============================================================================
# test_benches.py    Boot stimulus and loop bench helpers
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from model import budget, pins  # noqa: E402
import warm_start  # noqa: E402


# ------------------------------------------------------------------------------
# Boot stimulus
# ------------------------------------------------------------------------------

def read_stimulus(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        time, *states = line.split()
        rows.append((float(time), [state.rstrip("s") for state in states]))
    return rows


def written_registers(rows):
    """(address, data) of every boot_clk rise with cfg_sel and cfg_write high."""
    names = warm_start.COLUMNS
    writes = []
    for (_, before), (_, after) in zip(rows, rows[1:]):
        state = dict(zip(names, after))
        rising = before[names.index("boot_clk")] == "0" and state["boot_clk"] == "1"
        if rising and state["cfg_sel"] == "1" and state["cfg_write"] == "1":
            address = int("".join(state[f"cfg_addr[{bit}]"] for bit in range(3, -1, -1)), 2)
            data = int("".join(state[f"cfg_wdata[{bit}]"] for bit in range(15, -1, -1)), 2)
            writes.append((address, data))
    return writes


def test_boot_writes_presets_then_enable(tmp_path):
    path = tmp_path / "boot.stim"
    end = warm_start.write_stimulus(path, coarse=22, integrator=183.0, gear="high", window=48)
    writes = dict(written_registers(read_stimulus(path)))
    assert writes[warm_start.ADDR_COARSE] == (32 << 8) | 22   # DAC mid code in bits 13:8
    assert writes[warm_start.ADDR_INTEGRATOR] == 183 * 256
    assert writes[warm_start.ADDR_GEAR] == 1
    assert writes[warm_start.ADDR_KI_LOW] == 0x21   # 1/64 code, shift 2
    assert writes[warm_start.ADDR_KP_LOW] == 0x35   # 5/32 code, mantissa 5, shift 3
    assert writes[warm_start.ADDR_WINDOW] == 48
    assert written_registers(read_stimulus(path))[-1] == (warm_start.ADDR_CTRL, 3)
    assert end <= warm_start.BOOT_LIMIT


def test_boot_has_no_clock_after_enable(tmp_path):
    path = tmp_path / "boot.stim"
    warm_start.write_stimulus(path)
    rows = read_stimulus(path)
    boot = warm_start.COLUMNS.index("boot")
    clock = warm_start.COLUMNS.index("boot_clk")
    assert rows[-1][1][boot] == "0" and rows[-1][1][clock] == "0"
    assert rows[0][0] == 0.0 and all(later[0] > earlier[0] for earlier, later in zip(rows[1:], rows[2:]))


@pytest.mark.parametrize("arguments", [dict(coarse=64), dict(coarse=-1), dict(integrator=128.001),
                                       dict(integrator=256.0), dict(gear="top"), dict(window=8)])
def test_boot_refuses_bad_presets(tmp_path, arguments):
    with pytest.raises(ValueError):
        warm_start.write_stimulus(tmp_path / "boot.stim", **arguments)


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

def test_static_codes_put_each_line_on_its_driver():
    lines = loop.static_codes(coarse=22, fine=183, amplitude=37).splitlines()
    high = {line.split()[0].removeprefix("vset_") for line in lines if line.endswith("{vdd}")}
    assert {"c1", "c2", "c4"} <= high and not {"c0", "c3", "c5"} & high
    # 183 is 11 unary units and binary 0111
    assert {"fl0", "fl1", "fl2"} <= high and "fl3" not in high
    assert {f"fu{line}" for line in range(1, 12)} <= high
    assert not {f"fu{line}" for line in range(12, 16)} & high
    assert {"dco_en", "bias_en", "amp_en"} <= high and "div_rst" not in high
    # tail_dac code 37 is 100101
    assert {"amp0", "amp2", "amp5"} <= high and not {"amp1", "amp3", "amp4"} & high


@pytest.mark.parametrize("code", [0, 15, 16, 128, 183, 255])
def test_fine_lines_add_up_to_the_code(code):
    levels = loop.fine_levels(code)
    total = sum(levels[f"fl{bit}"] << bit for bit in range(4)) + \
        16 * sum(levels[f"fu{line}"] for line in range(1, 16))
    assert total == code
    unary = [levels[f"fu{line}"] for line in range(1, 16)]
    assert unary == sorted(unary, reverse=True)


def test_fine_code_out_of_range_is_refused():
    with pytest.raises(loop.BenchError):
        loop.fine_levels(256)


def test_drivers_take_logic_nets_through_the_kit_buffers_drive(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    for settling in (False, True):
        line = next(line for line in loop.analog_top(settling).splitlines() if line.startswith("rdrv_fl3 "))
        assert line.split() == ["rdrv_fl3", "fl3_logic", "fl3", f"{pins.drive_ohms('slow'):.0f}"]
    top = loop.analog_top()
    assert "sg13g2_buf_1" not in top
    assert f"ctap_pins tap 0 {pins.tap_load_farads('slow'):.4g}" in top


def test_logic_outputs_match_the_cosimulation_vector():
    # 6 coarse, 4 binary, 15 unary, 3 controls, lock, cal_fail and 2 gear bits
    assert len(loop.LOGIC_OUTPUTS) == 32
    assert loop.LOGIC_OUTPUTS[:7] == ["c5", "c4", "c3", "c2", "c1", "c0", "fl3"]
    assert loop.LOGIC_OUTPUTS[10:12] == ["fu15", "fu14"]


def test_loop_deck_vectors_are_as_wide_as_the_wrapper(tmp_path):
    wrapper = (ROOT / "benches/cosim/pll_ctrl_cosim.sv").read_text()
    widths = dict((name, int(msb) + 1) for msb, name in
                  re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]\s+(in_bits|out_bits)", wrapper))
    text = loop.logic_lines(tmp_path / "warm.boot", budget.bank_due_s("tt"))
    vectors = re.search(r"^alogic \[([^\]]*)\]\n\+\s+\[([^\]]*)\]", text, re.M)
    assert vectors, text
    assert len(vectors.group(1).split()) == widths["in_bits"] == 30
    assert len(vectors.group(2).split()) == widths["out_bits"] == 32
    assert vectors.group(1).split()[-2:] == ["amp_hi_d", "amp_lo_d"]
    # amp_det's levels come from the transistor detector through the input bridges
    assert "d_pulldown" not in text and "amp_hi amp_lo] [ref_d early_d tap_d amp_hi_d amp_lo_d]" in text


def test_held_amplitude_sets_the_code_and_enable():
    lines = loop.held_amplitude(37).splitlines()
    high = {line.split()[0].removeprefix("vset_") for line in lines if line.endswith("{vdd}")}
    assert high == {"amp0", "amp2", "amp5", "amp_en"}


def test_netlist_without_drops_exactly_the_named_cells(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bbpd ref fb fbb early vdd vss\nx1 a b c\n.ends bbpd\n"
                       ".subckt bbpd_spare a\n.ends bbpd_spare\n"
                       ".subckt tspc_div16 clk rst fb fbb tap vdd vss\n.ends tspc_div16\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = loop.netlist_without(["bbpd"], "test").read_text()
    assert ".subckt bbpd " not in text
    assert ".subckt bbpd_spare" in text and ".subckt tspc_div16" in text


def test_unknown_behavioural_block_is_refused(monkeypatch):
    monkeypatch.setenv("LOOP_BEHAVIOURAL", "dco,ring_vco")
    with pytest.raises(loop.BenchError):
        loop.behavioural()


def test_missing_setting_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop.BenchError):
        loop.setting("SIGNOFF_HEADER")


# ------------------------------------------------------------------------------
# Behavioural models of the settling run
# ------------------------------------------------------------------------------

def table_tuning():
    from model.parameters import Tuning
    return Tuning(base=1 / 4.5e9 ** 2,
                  coarse_weights=[1.5e-22 * (1 << bit) for bit in range(6)],
                  binary_weights=[4e-24 * (1 << bit) for bit in range(4)],
                  unary_weights=[6.1e-23] + [6.0e-23] * 7 + [5.8e-23] * 7).check()


def bench_runs(tuning, shift, scale, codes):
    """Frequencies of a DCO whose bank terms are scaled and whose fixed tank is shifted from the table's."""
    table = tuning.frequency(0, 0) ** -2
    return {code: ((tuning.frequency(*code) ** -2 - table) * scale + table + shift) ** -0.5 for code in codes}


def test_anchored_fit_follows_the_bench_runs_between_and_beyond_its_anchors():
    tuning = table_tuning()
    codes = [(32, 128), (36, 128), (37, 64), (37, 192)]
    runs = bench_runs(tuning, shift=2e-22, scale=1.03, codes=codes)
    fit = loop.anchored_fit(tuning, runs, coarse=37, fine=133)
    assert set(fit["misses"]) == {(32, 128), (36, 128)}
    assert max(abs(miss) for miss in fit["misses"].values()) < 1.0
    assert fit["scale"] == pytest.approx(1.03, rel=1e-6)
    expected = bench_runs(tuning, 2e-22, 1.03, [(37, 133), (37, 134)])
    assert fit["centre"] == pytest.approx(expected[(37, 133)], rel=1e-12)
    assert fit["step"] == pytest.approx(expected[(37, 133)] - expected[(37, 134)], rel=1e-6)


def test_run_at_the_operating_codes_sets_the_offset():
    tuning = table_tuning()
    codes = [(32, 128), (37, 64), (37, 192)]
    runs = bench_runs(tuning, shift=2e-22, scale=1.03, codes=codes)
    runs[(37, 133)] = bench_runs(tuning, 2.5e-22, 1.03, [(37, 133)])[(37, 133)]
    fit = loop.anchored_fit(tuning, runs, coarse=37, fine=133)
    assert fit["centre"] == pytest.approx(runs[(37, 133)], rel=1e-12)
    assert set(fit["misses"]) == {(32, 128)}
    assert fit["scale"] == pytest.approx(1.03, rel=1e-6)
    outer = loop.anchored_fit(tuning, {code: runs[code] for code in codes}, 37, 133)
    assert fit["step"] == pytest.approx(outer["step"], rel=1e-2)


def test_deck_weights_give_the_fit_at_every_code():
    tuning = table_tuning()
    runs = bench_runs(tuning, shift=-1e-22, scale=0.98, codes=[(32, 128), (20, 40), (20, 220)])
    fit = loop.anchored_fit(tuning, runs, coarse=20, fine=131)
    for code in [(20, 40), (20, 127), (20, 128), (20, 220), (32, 128)]:
        load = sum(fit["weights"][name] for name, high in loop.line_states(*code).items() if high)
        model = fit["centre"] / np.sqrt(1 + load - fit["load_centre"])
        assert model == pytest.approx(bench_runs(tuning, -1e-22, 0.98, [code])[code], rel=1e-12)
        assert loop.fit_frequency(fit, *code) == pytest.approx(model, rel=1e-12)


def test_anchored_fit_needs_two_fine_codes_at_the_band():
    tuning = table_tuning()
    runs = bench_runs(tuning, shift=0.0, scale=1.0, codes=[(32, 128), (36, 128), (37, 64)])
    with pytest.raises(loop.BenchError):
        loop.anchored_fit(tuning, runs, coarse=37, fine=133)


def test_anchored_fit_refuses_a_rising_fine_bank():
    tuning = table_tuning()
    runs = {(37, 64): 4.00e9, (37, 192): 4.01e9, (32, 128): 4.05e9}
    with pytest.raises(loop.BenchError):
        loop.anchored_fit(tuning, runs, coarse=37, fine=133)


def test_line_states_name_every_weight_once():
    states = loop.line_states(37, 133)
    assert set(states) == set(loop.line_weights(table_tuning()))
    assert [states[f"wc{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [states[f"wl{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert sum(states[f"wu{line}"] for line in range(1, 16)) == 8


@pytest.mark.parametrize("edge, period", [(54e-12, 8e-9), (108e-12, 8e-9), (54e-12, 4e-9)])
def test_edge_sharpness_gives_the_divider_edge(edge, period):
    sharpness = loop.edge_sharpness(edge, period)
    t = np.linspace(-period / 8, period / 8, 400001)
    level = 0.5 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * t / period)))
    rise = np.interp(0.8, level, t) - np.interp(0.2, level, t)
    assert rise == pytest.approx(0.6 * edge, abs=0.01e-12)


def test_edge_longer_than_half_a_period_is_refused():
    with pytest.raises(loop.BenchError):
        loop.edge_sharpness(8e-9, 8e-9)


def test_deck_sets_every_parameter_of_the_behavioural_models():
    tuning = table_tuning()
    runs = bench_runs(tuning, shift=0.0, scale=1.0, codes=[(32, 128), (37, 64), (37, 192)])
    fit = loop.anchored_fit(tuning, runs, coarse=37, fine=133)
    lines = loop.dco_parameters(fit, 0.37) + loop.divider_parameters(54e-12, fit["centre"])
    given = {pair.split("=")[0] for line in lines for pair in line.split()[1:]}
    used = set()
    for name in ("dco", "tspc_div16", "cml_div2", "cml_to_cmos", "clk_buffer", "bias_gen"):
        text = (ROOT / f"benches/behavioural/{name}_behavioural.spice").read_text()
        used |= set(re.findall(r"\{(\w+)\}", text)) - {"vdd", "vdda"}
    assert used <= given


def test_behavioural_dividers_need_the_behavioural_dco(monkeypatch):
    monkeypatch.setenv("LOOP_BEHAVIOURAL", "cml_div2,tspc_div16")
    with pytest.raises(loop.BenchError):
        loop.behavioural()
    monkeypatch.setenv("LOOP_BEHAVIOURAL", "dco,cml_div2,tspc_div16")
    assert loop.behavioural() == ["dco", "cml_div2", "tspc_div16"]


# ------------------------------------------------------------------------------
# Logic delay: the SDC's bank code budget
# ------------------------------------------------------------------------------

def test_bank_lines_arrive_at_the_budget_and_enables_at_once(tmp_path):
    text = loop.logic_lines(tmp_path / "warm.boot", budget.bank_due_s("tt"))
    model = next(line for line in text.splitlines() if line.startswith(".model bank_due d_buffer"))
    assert re.search(r"\brise_delay=1\.5990e-09 fall_delay=1\.5990e-09\)", model)
    buffered = [line.split()[1] for line in text.splitlines() if line.startswith("abank_")]
    assert sorted(buffered) == sorted(f"{name}_d" for name in loop.BANK_NETS)
    assert "div_rst_d" in text and "div_rst_late" not in text


def test_fitted_runs_and_the_loop_deck_share_the_input_bridges(tmp_path):
    bridges = loop.input_bridges()
    assert bridges.startswith("ain [ref_pin early tap amp_hi amp_lo]")
    assert bridges in loop.logic_lines(tmp_path / "warm.boot", budget.bank_due_s("fast"))


def test_loop_bench_stops_on_an_unknown_corner_before_any_run(tmp_path, monkeypatch):
    cosim = tmp_path / "pll_ctrl_cosim.so"
    cosim.write_text("")
    monkeypatch.setattr(loop, "COSIM", cosim)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(budget.BudgetError, match="unknown corner"):
        loop.main()
    assert list(tmp_path.iterdir()) == [cosim]


def test_shift_run_takes_the_logic_delay_of_the_deck():
    fit = {"frequency": 4.0e9, "coarse": 24, "fine": 128, "coarse_step": 13e6, "fine_step": 200e3,
           "offset_s": -3e-12, "hysteresis_s": 0.0}
    start = {"coarse": 24, "integrator": 128.0, "logic_delay": budget.bank_due_s("slow")}
    job = loop.shift_job(start, fit)
    assert job["parameters"]["logic_delay_s"] == pytest.approx(2.0e-9, rel=1e-12)
    assert job["parameters"]["ref_jitter_s"] == 0.0


# ------------------------------------------------------------------------------
# Detector benches on the loop's edges
# ------------------------------------------------------------------------------
# The detector's balance against the ref pin's vdd/2 crossing moves with the
# ref slew, so the benches must drive and load ref as the loop deck does and
# time fb as the loop's error does.

def netlist(path):
    """Element cards before .control, by instance name."""
    text = path.read_text().split(".control")[0]
    return {line.split()[0].lower(): line.split() for line in text.splitlines()[1:]
            if line[:1].isalpha()}


def capacitance(card):
    value = card[-1].split("=")[-1].lower()
    assert value.endswith("f"), card
    return float(value[:-1])


def wire(cards, net):
    return sum(capacitance(card) for name, card in cards.items()
               if name.startswith(("c", "xw")) and card[1] == net and card[2] in ("0", "vss"))


@pytest.mark.parametrize("deck", ["spe.sp", "bbpd_ramp.sp"])
def test_detector_bench_drives_and_loads_ref_as_the_loop(deck, monkeypatch):
    cards = netlist(ROOT / "benches" / deck)
    analog = netlist(ROOT / "analog" / "pll_analog.spice")

    # source, 50 ohm and the kit buffer on the bench supply
    driver = next(card for card in cards.values() if card[-1] == "sg13g2_buf_4")
    assert driver[1] == "ref" and driver[3:5] == ["vbench", "0"]
    series = next(card for name, card in cards.items() if name.startswith("r") and card[2] == driver[2])
    assert float(series[3]) == 50
    source = next(card for name, card in cards.items() if name.startswith("v") and card[1] == series[1])
    edges = re.findall(r"(\d+)p", " ".join(source).split("pulse")[1])
    assert float(edges[0]) * 1e-12 == pytest.approx(loop.REF_EDGE)
    assert float(edges[1]) * 1e-12 == pytest.approx(loop.REF_EDGE)
    source_text = " ".join(Path(loop.__file__).read_text().split())
    assert "vbench vbench 0 {vdd}" in " ".join(loop.SUPPLIES.split())
    assert "rref_src ref_src ref_in 50 xref_drv ref_pin ref_in vbench 0 sg13g2_buf_4" in source_text

    # wires of pll_analog and the logic's clock-tree root and early flop
    for net in ("ref", "fb", "fbb"):
        assert wire(cards, net) == wire(analog, net) == 10
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    top = loop.analog_top()
    assert "xref_root ref_tree ref_pin vdd 0 sg13g2_buf_8" in top and "cref_tree ref_tree 0 150f" in top
    assert "xearly_ff early_q early_qb ref_tree early vdd vdd 0 sg13g2_dfrbp_1" in top
    root = next(card for card in cards.values() if card[-1] == "sg13g2_buf_8")
    assert root[2] == "ref" and wire(cards, root[1]) == 150
    flop = next(card for card in cards.values() if card[-1] == "sg13g2_dfrbp_1")
    assert flop[3:5] == [root[1], "early"]
    assert wire(cards, "early") == 10


@pytest.mark.parametrize("deck", ["spe.sp", "bbpd_ramp.sp"])
def test_detector_bench_times_fb_at_the_fb_fbb_crossing(deck):
    text = (ROOT / "benches" / deck).read_text()
    measures = [line for line in text.splitlines() if line.strip().startswith("meas")]
    assert "let fbd = v(fb) - v(fbb)" in text
    assert not [line for line in measures if "v(fb)" in line]
    assert all("fbd val=0" in line for line in measures if "trig v(ref)" in line)
    assert 'waves["v(xpll.fb)"] - waves["v(xpll.fbb)"], 0.0' in Path(loop.__file__).read_text()
