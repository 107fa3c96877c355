# ==============================================================================
# test_dco.py    DCO netlists and dco bench helpers
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402

FINE_PORTS = ["tankp", "tankn", *[f"fl{k}" for k in range(4)], *[f"fu{k}" for k in range(1, 16)],
              "vdd", "vss"]
OWN_FILES = ["dco_core", "dco_coarse", "dco_fine", "dco", "coil"]


def netlist(*names):
    return "\n".join((ROOT / "analog" / f"{name}.spice").read_text() for name in names).lower()


def leaf_netlist():
    text = netlist("dco_core", "dco_coarse", "dco_fine", "bias_gen", "tail_dac", "amp_det")
    divider = (ROOT / "analog/cml_div2.spice").read_text().lower()
    return text + "\n" + re.sub(r";.*", "", divider)


# ------------------------------------------------------------------------------
# Fine code and lines
# ------------------------------------------------------------------------------

def test_fine_lines_follow_the_code():
    for code in range(256):
        levels = dco.fine_levels(code)
        binary, unary = levels[:4], levels[4:]
        assert sum(bit << k for k, bit in enumerate(binary)) + 16 * sum(unary) == code
        assert unary == sorted(unary, reverse=True)


def test_fine_code_out_of_range():
    with pytest.raises(ValueError):
        dco.fine_levels(256)
    with pytest.raises(ValueError):
        dco.fine_levels(-1)


def test_fine_bank_has_one_inverter_a_line():
    cell = dco.subcircuits(netlist("dco_fine"))["dco_fine"]
    assert cell["ports"] == FINE_PORTS
    cells = [tokens for tokens in cell["instances"] if any(t.startswith("sg13g2_") for t in tokens)]
    assert all("sg13g2_inv_1" in tokens for tokens in cells)
    inputs = sorted(tokens[2] for tokens in cells)
    assert inputs == sorted(FINE_PORTS[2:-2])


def test_dco_ports_match_the_bench():
    cell = dco.subcircuits(netlist("dco"))["dco"]
    assert cell["ports"] == dco.CALIBRATED_PORTS


def test_no_multiplier_on_own_subcircuits():
    own = set(dco.subcircuits(netlist(*OWN_FILES)))
    for tokens in (t for cell in dco.subcircuits(netlist(*OWN_FILES)).values() for t in cell["instances"]):
        if own & set(tokens):
            assert not any(t.startswith("m=") for t in tokens), tokens


# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

def test_devices_cover_pair_tail_and_divider():
    lv, npn = dco.devices(leaf_netlist(), netlist("dco"))
    names = [name for name, _ in npn]
    for device in ("xcore.xq1", "xcore.xq2", "xcore.xqt1", "xcore.xqvm"):
        assert device in names
    pair = dict(npn)["xcore.xq1"]
    assert pair[0] == "tankp" and pair[2] == "xdco.xcore.tail"
    lv_names = [name for name, _ in lv]
    assert any(name.startswith("xdiv.") for name in lv_names)
    assert any(name.startswith("xfine.xil") for name in lv_names)
    clock = dict(lv)["xdiv.xmckt"]
    assert clock[1] == "xdiv.ckp"


def test_devices_fail_without_a_leaf_cell():
    text = netlist("dco_core", "dco_coarse")
    with pytest.raises(SystemExit):
        dco.devices(text, netlist("dco"))


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def test_amplitude_of_a_sine():
    time = np.linspace(0, 2e-9, 4001)
    diff = 0.7 * np.sin(2 * np.pi * 4e9 * time)
    assert dco.amplitude(time, diff, 0.5e-9, 2e-9) == pytest.approx(0.35, rel=1e-3)
    with pytest.raises(ValueError):
        dco.amplitude(time, diff, 3e-9, 4e-9)


def settle_case(tau, stop=40e-9):
    time = np.arange(0, stop, 2e-12)
    diff = np.sin(2 * np.pi * 4e9 * time)
    step = 8e-9
    common = 0.8 - 0.005 * np.exp(-(time - step) / tau) * (time > step)
    return time, diff, common, step


def test_settle_time_of_a_known_decay():
    tau = 6e-9
    settle, kick = dco.settle_time(*settle_case(tau), 0.05)
    assert kick == pytest.approx(0.005, rel=0.05)
    assert settle == pytest.approx(tau * np.log(20), abs=0.5e-9)


def test_settle_time_fails_when_unsettled():
    with pytest.raises(ValueError):
        dco.settle_time(*settle_case(100e-9), 0.05)


# ------------------------------------------------------------------------------
# Start-up codes and living codes
# ------------------------------------------------------------------------------

def sweep_amplitudes():
    # falls steadily from the high end of the band to the low end
    fall = np.linspace(0.35, 0.12, 2 * dco.COARSE_CODES)
    return fall.reshape(dco.COARSE_CODES, 2)


def verdict(kind):
    return (dco.startup.Startup(kind, "", 0.01, 0.3, 0.0, np.array([]), np.array([])), dco.STARTUP_STOP)


def test_startup_codes_hold_the_search_start_and_both_ends():
    codes = dco.startup_codes(sweep_amplitudes(), 22)
    for code in [(32, 128), (63, 128), (63, 255), (0, 0), (22, 255)]:
        assert code in codes
    assert (63, 0) in codes
    assert len(codes) == len(set(codes)) == 6


def test_codes_weaker_than_a_dead_code_are_not_living():
    verdicts = {(0, 0): verdict("living"), (9, 255): verdict("living"),
                (32, 128): verdict("unsettled"), (63, 255): verdict("dead")}
    living = dco.Living(sweep_amplitudes(), verdicts)
    assert living(0, 0) and living(5, 0) and living(9, 255)
    assert not living(32, 128) and not living(40, 0) and not living(63, 255)
    assert "weaker than a judged code" in living.reason(40, 0)
    assert living.disagree() == []


def test_codes_between_living_and_dead_are_not_shown_living():
    verdicts = {(9, 255): verdict("living"), (32, 128): verdict("unsettled")}
    living = dco.Living(sweep_amplitudes(), verdicts)
    assert living(9, 0) and not living(10, 0) and not living(31, 255)
    assert "not judged" in living.reason(20, 0)


def test_judged_verdict_wins_over_the_sweep_order():
    verdicts = {(10, 0): verdict("dead"), (40, 0): verdict("living")}
    living = dco.Living(sweep_amplitudes(), verdicts)
    assert living(40, 0) and not living(10, 0) and not living(11, 0)
    assert living.disagree() == [(40, 0)]


# ------------------------------------------------------------------------------
# Calibrated parent
# ------------------------------------------------------------------------------

CALIBRATED_PARENT = (".subckt dco " + " ".join(dco.CALIBRATED_PORTS) + "\n"
                     "xcore tankp tankn secp secn ctp cts en ibias_core vdda vss dco_core\n.ends\n")
VALUES = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": 1.2}


def test_calibrated_parent_is_recognised():
    assert dco.is_calibrated(CALIBRATED_PARENT)
    assert dco.is_calibrated(netlist("dco"))
    assert not dco.is_calibrated(CALIBRATED_PARENT.replace(" amp_en", ""))


def test_dac_lines_set_the_code():
    lines = dco.dac_lines(VALUES, 37)
    assert lines == [f"alter vamp{k} dc = {1.2 if (37 >> k) & 1 else 0}" for k in range(6)]
    assert dco.dac_lines(VALUES, None) == []
    with pytest.raises(ValueError):
        dco.dac_lines(VALUES, 64)


def test_calibration_deck_drives_the_dac_and_reads_amp_det(tmp_path):
    text = dco.startup_deck(VALUES, tmp_path, None, [(32, 128, 33)], 26e-9, "calibration_00")
    instance = next(line for line in text.splitlines() if line.startswith("xdco "))
    nets = {"vss": "0", "amp_en": "en"}
    assert instance.split()[1:-1] == [nets.get(port, port) for port in dco.CALIBRATED_PORTS]
    assert "alter vamp0 dc = 1.2" in text and "alter vamp5 dc = 1.2" in text
    assert "alter vamp1 dc = 0" in text
    assert "v(amp_hi) v(amp_lo)" in text
    assert "calibration_00_32_128_dac33.raw" in text


def test_centre_deck_alone_runs_no_sweep(tmp_path):
    text = dco.deck(VALUES, tmp_path, ["v(tankp)", "v(tankn)"], None, 35, (9, 159))
    assert "band_" not in text
    assert "let cc = 9" in text and "let fc = 159" in text and "$bestc" not in text
    assert text.count("tran ") == 1


def test_amp_reads_take_the_last_good_decisions(tmp_path):
    time = np.arange(0, 42.001e-9, 5e-12)
    # decisions at 30 and 38 ns; amp_lo rises after the one at 30 ns, amp_hi stays low
    data = {"time": time, "v(amp_lo)": np.where(time > 31e-9, 1.2, 0.0), "v(amp_hi)": np.zeros_like(time)}
    reads = dco.amp_reads(data, tmp_path / "run.raw", 1.2, 42e-9, 2)
    assert reads == [(1, 0), (1, 0)]
    data["v(amp_lo)"] = np.where(time > 36e-9, 1.2, 0.0)
    assert dco.amp_reads(data, tmp_path / "run.raw", 1.2, 42e-9, 2) == [(0, 0), (1, 0)]
    with pytest.raises(SystemExit):
        dco.amp_reads(data, tmp_path / "run.raw", 1.2, 34e-9, 2)
