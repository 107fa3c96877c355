# ==============================================================================
# test_benches.py    Boot stimulus and loop bench helpers
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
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
    assert writes[warm_start.ADDR_COARSE] == 22
    assert writes[warm_start.ADDR_INTEGRATOR] == 183 * 256
    assert writes[warm_start.ADDR_GEAR] == 1
    assert writes[warm_start.ADDR_KI_LOW] == 4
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
    lines = loop.static_codes(coarse=22, fine=183).splitlines()
    high = {line.split()[0].removeprefix("vset_") for line in lines if line.endswith("{vdd}")}
    assert {"c1", "c2", "c4"} <= high and not {"c0", "c3", "c5"} & high
    # 183 is 11 unary units and binary 0111
    assert {"fl0", "fl1", "fl2"} <= high and "fl3" not in high
    assert {f"fu{line}" for line in range(1, 12)} <= high
    assert not {f"fu{line}" for line in range(12, 16)} & high
    assert {"dco_en", "bias_en"} <= high and "div_rst" not in high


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


def test_drivers_take_logic_nets_into_kit_buffers():
    line = next(line for line in loop.analog_top().splitlines() if line.startswith("xdrv_fl3 "))
    assert line.split() == ["xdrv_fl3", "fl3", "fl3_logic", "vdd", "0", "sg13g2_buf_1"]


def test_logic_outputs_match_the_cosimulation_vector():
    # 6 coarse, 4 binary, 15 unary, 3 controls, lock, cal_fail and 2 gear bits
    assert len(loop.LOGIC_OUTPUTS) == 32
    assert loop.LOGIC_OUTPUTS[:7] == ["c5", "c4", "c3", "c2", "c1", "c0", "fl3"]
    assert loop.LOGIC_OUTPUTS[10:12] == ["fu15", "fu14"]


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
