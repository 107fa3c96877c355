# ==============================================================================
# test_measure.py    known-answer tests of the measure package
# ==============================================================================

import subprocess

import numpy as np
import pytest

from measure import edges, raw, spectrum

RNG = np.random.default_rng(20261221)


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def sine(frequency, periods, points_per_period=200, phase=0.3):
    t = np.arange(int(periods * points_per_period)) / (frequency * points_per_period)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def square(period, duty, periods, edge=20e-12, step=1e-12, delay=0.0):
    """Trapezoid wave whose 0.5 crossings are exactly duty * period apart."""
    corners, levels = [], []
    for k in range(periods):
        start = delay + k * period
        corners += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [0.0, 1.0, 1.0, 0.0]
    t = np.arange(0.0, periods * period, step)
    return t, np.interp(t, corners, levels)


def write_raw(path, columns, flags="real", points=None, cut=0, extra_header=""):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(data)}", extra_header,
             "Variables:"]
    lines = [line for line in lines if line]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = data.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

DECK = """raw reader check
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 100p
.control
set num_threads=1
set filetype=binary
tran 10n 5u
write sine.raw v(a) v(b)
set filetype=ascii
write sine_ascii.raw v(a) v(b)
.endc
.end
"""


def test_ngspice_binary_and_ascii(tmp_path):
    (tmp_path / "sine.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    binary = raw.read(tmp_path / "sine.raw")
    assert list(binary) == ["time", "v(a)", "v(b)"]
    assert len(binary["time"]) > 500
    np.testing.assert_allclose(binary["v(a)"], np.sin(2 * np.pi * 1e6 * binary["time"]), atol=1e-9)
    assert edges.frequency(binary["time"], binary["v(a)"], 0.0) == pytest.approx(1e6, rel=1e-4)

    # RC of 100 ns at 1 MHz lags by atan(2 pi 0.1) = 32.1 degrees
    lag = edges.phase_error(edges.crossings(binary["time"], binary["v(a)"], 0.0),
                            edges.crossings(binary["time"], binary["v(b)"], 0.0))
    assert np.degrees(2 * np.pi * 1e6 * lag[-1]) == pytest.approx(32.14, abs=0.2)

    text = raw.read(tmp_path / "sine_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14, atol=1e-20)

    # cut both files short, as a killed run leaves them
    for name in ("sine.raw", "sine_ascii.raw"):
        path = tmp_path / name
        path.write_bytes(path.read_bytes()[:-100])
        with pytest.raises(raw.RawError, match="truncated"):
            raw.read(path)


def test_synthetic_raw_round_trip(tmp_path):
    t, v = sine(1e9, 3)
    result = raw.read(write_raw(tmp_path / "good.raw", {"time": t, "V(Out)": v, "i(vdd)": -v}))
    assert list(result) == ["time", "v(out)", "i(vdd)"]
    np.testing.assert_array_equal(result["v(out)"], v)
    np.testing.assert_array_equal(result["i(vdd)"], -v)


@pytest.mark.parametrize("case, message", [
    ("truncated", "truncated"),
    ("extra", "after the last point"),
    ("count", "garbled variable or point count"),
    ("header", "garbled header line"),
    ("complex", "only real data"),
    ("nan", "NaN or infinite values in v\\(a\\)"),
    ("missing", "cannot read"),
])
def test_bad_raw_files(tmp_path, case, message):
    t, v = sine(1e9, 2)
    path = tmp_path / "bad.raw"
    if case == "truncated":
        write_raw(path, {"time": t, "v(a)": v}, cut=8)
    elif case == "extra":
        write_raw(path, {"time": t, "v(a)": v}, points=len(t) - 1)
    elif case == "count":
        write_raw(path, {"time": t, "v(a)": v})
        path.write_bytes(path.read_bytes().replace(b"No. Points: 400", b"No. Points: 4OO"))
    elif case == "header":
        write_raw(path, {"time": t, "v(a)": v}, extra_header="Options none")
    elif case == "complex":
        write_raw(path, {"time": t, "v(a)": v}, flags="complex")
    elif case == "nan":
        v[17] = np.nan
        write_raw(path, {"time": t, "v(a)": v})

    with pytest.raises(raw.RawError, match=message):
        raw.read(path)
    assert issubclass(raw.RawError, ValueError)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(edges.crossings(t, v, 0.25), [0.25, 2.25])
    np.testing.assert_allclose(edges.crossings(t, v, 0.25, "fall"), [1.75])
    np.testing.assert_allclose(edges.crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25])


def test_frequency_of_sine():
    t, v = sine(1.234567e9, 50)
    assert edges.frequency(t, v, 0.0) == pytest.approx(1.234567e9, rel=1e-6)


def test_frequency_window():
    t1, v1 = sine(1e9, 20)
    t2, v2 = sine(2e9, 40)
    t = np.concatenate([t1, t1[-1] + t1[1] + t2])
    v = np.concatenate([v1, v2])
    assert edges.frequency(t, v, 0.0, stop=t1[-1]) == pytest.approx(1e9, rel=1e-6)
    assert edges.frequency(t, v, 0.0, start=t1[-1] + 1e-9) == pytest.approx(2e9, rel=1e-6)


def test_duty_cycle_and_swapped_edges():
    t, v = square(1e-9, 0.3, 20)
    assert edges.duty_cycle(t, v, 0.5) == pytest.approx(30.0, abs=1e-6)
    assert edges.duty_cycle(t, 1.0 - v, 0.5) == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("offset", [50e-12, -50e-12])
def test_phase_error_sign(offset):
    ref = 8e-9 * np.arange(1, 20)
    assert edges.phase_error(ref, ref + offset) == pytest.approx(np.full(len(ref), offset), abs=1e-18)


def test_phase_error_from_waveforms():
    t, ref = square(8e-9, 0.5, 10, step=1e-12)
    _, fb = square(8e-9, 0.5, 10, step=1e-12, delay=50e-12)
    error = edges.phase_error(edges.crossings(t, ref, 0.5), edges.crossings(t, fb, 0.5))
    assert error == pytest.approx(np.full(len(error), 50e-12), abs=1e-15)


@pytest.mark.parametrize("fb, message", [([], "no fb edges"), ([1e-9, 1e-9], "fb edge times do not increase")])
def test_phase_error_bad_edges(fb, message):
    with pytest.raises(ValueError, match=message):
        edges.phase_error(8e-9 * np.arange(4), fb)


def test_phase_error_lost_fb_edge():
    ref = 8e-9 * np.arange(10)
    fb = np.delete(ref, 5) + 10e-12
    with pytest.raises(ValueError, match="1 of 10 ref edges have no fb edge"):
        edges.phase_error(ref, fb)


@pytest.mark.parametrize("values, worst", [([3, -5], -5), ([-5, 3], -5), ([5, -3], 5), ([-3, 5], 5)])
def test_worst_abs(values, worst):
    assert edges.worst_abs(values) == worst


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("third, fifth, expected", [(0.0, 0.0, 0.0), (0.03, 0.0, 3.0), (0.03, 0.04, 5.0)])
def test_thd_known_harmonics(third, fifth, expected):
    # uneven steps and a part period at the start, as a transient gives
    frequency = 500e6
    t = np.sort(RNG.uniform(0.0, 10.3 / frequency, 20000))
    phase = 2 * np.pi * frequency * t
    v = 0.6 + np.sin(phase) + third * np.sin(3 * phase + 0.7) + fifth * np.sin(5 * phase - 1.1)
    assert spectrum.thd(t, v, frequency) == pytest.approx(expected, abs=0.05)


def test_thd_ignores_harmonics_above_limit():
    t, v = sine(1e9, 8)
    v = v + 0.05 * np.sin(2 * np.pi * 10e9 * t)
    assert spectrum.thd(t, v, 1e9, harmonics=9) < 0.05
    assert spectrum.thd(t, v, 1e9, harmonics=10) == pytest.approx(5.0, abs=0.05)


# ------------------------------------------------------------------------------
# Bad waveforms
# ------------------------------------------------------------------------------

CALLS = {
    "crossings": lambda t, v: edges.crossings(t, v, 0.0),
    "frequency": lambda t, v: edges.frequency(t, v, 0.0),
    "duty_cycle": lambda t, v: edges.duty_cycle(t, v, 0.0),
    "thd": lambda t, v: spectrum.thd(t, v, 1e9),
}


def bad_waveform(case):
    t, v = sine(1e9, 4)
    if case == "truncated":
        return t, v[:-5]
    if case == "reversed time":
        t[100], t[101] = t[101], t[100]
    if case == "nan":
        v[50] = np.nan
    if case == "too short":
        return t[:1], v[:1]
    if case == "flat":
        v = np.full(len(t), 0.5)
    return t, v


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("case, message", [
    ("truncated", "one length"),
    ("reversed time", "does not increase at point 101"),
    ("nan", "NaN"),
    ("too short", "too short"),
    ("flat", "no rise crossing|no component"),
])
def test_bad_waveforms_raise(call, case, message):
    with pytest.raises(ValueError, match=message):
        CALLS[call](*bad_waveform(case))


def test_too_few_periods_raise():
    t, v = sine(1e9, 1.5)
    with pytest.raises(ValueError, match="a period needs two"):
        edges.frequency(t, v, 0.0)
    with pytest.raises(ValueError, match="less than one period"):
        spectrum.thd(t[:150], v[:150], 1e9)
    with pytest.raises(ValueError, match="no values"):
        edges.worst_abs([])
