import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


zin = load("zin")
inl = load("inl")
timing = load("timing")
tot = load("tot")


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ZIN

def series_rl(path, freq, resistance, inductance):
    lines = [f"{f: .8e} {resistance: .8e} {f: .8e} {2 * math.pi * f * inductance: .8e}" for f in freq]
    return write(path, lines)


def test_zin_magnitude_of_series_rl(tmp_path):
    freq = 1e6 * 25 ** (numpy.arange(70) / 69)
    path = series_rl(tmp_path / "zin_0.txt", freq, 8.0, 60e-9)
    axis, magnitude, worst = zin.read_magnitude(path)
    assert axis == pytest.approx(freq, rel=1e-8)
    assert magnitude == pytest.approx(numpy.hypot(8.0, 2 * math.pi * freq * 60e-9), rel=1e-8)
    assert worst == pytest.approx(math.hypot(8.0, 2 * math.pi * 25e6 * 60e-9), rel=1e-8)


def test_zin_rejects_short_band(tmp_path):
    freq = 1e6 * 10 ** (numpy.arange(69) / 50)
    path = series_rl(tmp_path / "zin_0.txt", freq, 8.0, 60e-9)
    with pytest.raises(ValueError, match="cover"):
        zin.read_magnitude(path)


def test_zin_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        zin.read_magnitude(tmp_path / "zin_0.txt")


# INL

def peak_log(path, peaks):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"peak_{charge} = {peak}" for charge, peak in peaks.items()]
    return write(path, lines)


def test_inl_reads_peaks_in_charge_order(tmp_path):
    peaks = {charge: 5.8 * charge for charge in reversed(inl.CHARGES_PC)}
    path = peak_log(tmp_path / "run.log", peaks)
    assert inl.read_peaks(path) == [5.8 * charge for charge in inl.CHARGES_PC]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("peak_50 ")], r"no peak for \[50\] pC"),
    (lambda lines: lines + ["peak_20 = 116.0"], "second peak"),
    (lambda lines: [line.replace("peak_5 = 29.0", "peak_5 = x") for line in lines], "not a number"),
    (lambda lines: [line.replace("peak_5 = 29.0", "peak_5 = nan") for line in lines], "not positive"),
    (lambda lines: [line.replace("peak_5 = 29.0", "peak_5 = -29.0") for line in lines], "not positive"),
    (lambda lines: [line.replace("peak_5 = 29.0", "peak_5 = 29.0 mV") for line in lines], "unreadable"),
])
def test_inl_rejects_bad_log(tmp_path, edit, message):
    lines = [f"peak_{charge} = {5.8 * charge:.1f}" for charge in inl.CHARGES_PC]
    path = write(tmp_path / "run.log", edit(lines))
    with pytest.raises(ValueError, match=message):
        inl.read_peaks(path)


def test_inl_rejects_missing_log(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        inl.read_peaks(tmp_path / "run.log")


# TIMING

def test_timing_reads_events(tmp_path):
    path = write(tmp_path / "run.log", ["Reset re-loads circuit", "event 1e-06 1e-13", "event 2e-06 1e-12"])
    events = timing.read_events(path)
    assert events == [(1e-6, 1e-13), (2e-6, 1e-12)]
    assert timing.find_start(events, 1e-12) == 2e-6


@pytest.mark.parametrize("lines, message", [
    (["Reset re-loads circuit"], "no events"),
    (["event 1e-06"], "unreadable"),
    (["event 1e-06 x"], "not a number"),
    (["event inf 1e-13"], "not finite"),
])
def test_timing_rejects_bad_log(tmp_path, lines, message):
    path = write(tmp_path / "run.log", lines)
    with pytest.raises(ValueError, match=message):
        timing.read_events(path)


@pytest.mark.parametrize("events", [[(1e-6, 1e-13)], [(1e-6, 1e-12), (2e-6, 1e-12)]])
def test_timing_needs_one_event_of_the_charge(events):
    with pytest.raises(ValueError, match="expected one"):
        timing.find_start(events, 1e-12)


def test_timing_aligns_on_the_start():
    time = numpy.arange(0, 2e-6, 1e-9)
    signal = 0.7 + 0.02 * (time >= 1e-6)
    nanoseconds, millivolts = timing.aligned(time, signal, 1e-6)
    assert nanoseconds[0] == pytest.approx(-20) and nanoseconds[-1] == pytest.approx(150)
    assert millivolts[nanoseconds < 0] == pytest.approx(0, abs=1e-9)
    assert millivolts[nanoseconds >= 0] == pytest.approx(20)


@pytest.mark.parametrize("start", [0.05e-6, 1.9e-6])
def test_timing_rejects_uncovered_event(start):
    time = numpy.arange(0, 2e-6, 1e-9)
    with pytest.raises(ValueError, match="does not cover"):
        timing.aligned(time, numpy.full_like(time, 0.7), start)


# SCRIPTS

@pytest.mark.parametrize("name", ["zin", "inl", "timing"])
def test_script_fails_without_data(tmp_path, name):
    output = tmp_path / f"{name}.png"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / f"{name}.py"), str(tmp_path), str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not output.exists()


# TOT

def tot_table(path, rows):
    return write(path, ["corner,charge_pc,peak_mv,tot_ns,pulses"] + rows)


def test_tot_curve_sorted_by_charge(tmp_path):
    rows = [f"{corner},{charge},1,{tot},1" for corner in tot.CORNERS
            for charge, tot in ((10, 200), (1, 100))]
    curves = tot.read_curve(tot_table(tmp_path / "tot.csv", rows))
    assert curves["ss_hot"] == [(1.0, 100.0), (10.0, 200.0)]


@pytest.mark.parametrize("bad", ["tt,1,1,nan,1", "tt,-1,1,100,1", "tt,1,1,oops,1", "tt,1,1"])
def test_tot_curve_rejects_a_garbled_row(tmp_path, bad):
    rows = [f"{corner},{charge},1,100,1" for corner in tot.CORNERS for charge in (1, 10)]
    with pytest.raises(ValueError):
        tot.read_curve(tot_table(tmp_path / "tot.csv", rows + [bad]))


def test_tot_curve_rejects_a_missing_corner(tmp_path):
    rows = [f"{corner},{charge},1,100,1" for corner in tot.CORNERS[:-1] for charge in (1, 10)]
    with pytest.raises(ValueError):
        tot.read_curve(tot_table(tmp_path / "tot.csv", rows))
