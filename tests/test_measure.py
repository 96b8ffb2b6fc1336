import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kiesipm import measure  # noqa: E402


def line_fit_residuals(x, y):
    # CLOSED-FORM REGRESSION
    n = len(x)
    x_mean = sum(x) / n
    y_mean = sum(y) / n
    slope = sum((a - x_mean) * (b - y_mean) for a, b in zip(x, y)) / sum((a - x_mean) ** 2 for a in x)
    intercept = y_mean - slope * x_mean
    return [b - (slope * a + intercept) for a, b in zip(x, y)]


# READ_COLUMNS

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_columns_two_vectors(tmp_path):
    path = write(tmp_path / "two.txt", [" 0.0  0.1  0.0  5.0", " 1e-9  0.2  1e-9  6.0", " 2e-9  0.3  2e-9  7.0"])
    time, first, second = measure.read_columns(path, 2)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert first.tolist() == [0.1, 0.2, 0.3]
    assert second.tolist() == [5.0, 6.0, 7.0]


@pytest.mark.parametrize("lines", [
    [],
    ["0 1 0 2", "1 2 1"],
    ["0 1 0 2", "1 x 1 3"],
    ["0 1 0 2", "1 nan 1 3"],
    ["0 1 0 2", "1 2 1 inf"],
    ["0 1 0 2", "2 2 2 3", "1 3 1 4"],
    ["0 1 0 2", "1 2 1 3", "1 3 1 4"],
    ["0 1 0 2", "1 2 1.5 3"],
])
def test_read_columns_rejects(tmp_path, lines):
    path = write(tmp_path / "bad.txt", lines)
    with pytest.raises(ValueError):
        measure.read_columns(path, 2)


def test_read_columns_impedance_file(tmp_path):
    path = write(tmp_path / "zin_0.txt", [" 1.0e+06  9.5  1.0e+06 -2.5", " 2.0e+06  9.0  2.0e+06  1.5"])
    freq, real, imag = measure.read_columns(path, 2)
    assert freq.tolist() == [1e6, 2e6]
    assert real.tolist() == [9.5, 9.0]
    assert imag.tolist() == [-2.5, 1.5]


def test_read_columns_truncated_last_row(tmp_path):
    path = write(tmp_path / "cut.txt", [" 0.0  0.1", " 1e-9  0.2", " 2e-9"])
    with pytest.raises(ValueError):
        measure.read_columns(path, 1)


def test_read_columns_rejects_wrong_vector_count(tmp_path):
    path = write(tmp_path / "two.txt", ["0 1 0 2", "1 2 1 3"])
    with pytest.raises(ValueError):
        measure.read_columns(path, 1)
    with pytest.raises(ValueError):
        measure.read_columns(path, 3)


def test_read_columns_rejects_a_header(tmp_path):
    path = write(tmp_path / "named.txt", ["time v(out_t)", "0 0", "1 1.2"])
    with pytest.raises(ValueError):
        measure.read_columns(path, 1)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_columns(tmp_path / "absent.txt", 1)


# INL

CHARGES_PC = [1, 2, 5, 10, 20, 50, 100]


def test_residuals_of_a_bow():
    # BOW ORTHOGONAL TO THE LINE
    # Zero sum and zero charge-weighted sum, so the fit keeps 5.8 mV/pC and 0.1 mV and leaves this bow.
    charges = numpy.array(CHARGES_PC, dtype=float)
    bow = numpy.array([-5.0, 0.0, 0.0, 5.5, 0.0, 0.0, -0.5])
    assert bow.sum() == pytest.approx(0) and (charges * bow).sum() == pytest.approx(0)
    peaks = 5.8 * charges + 0.1 + bow

    residuals = measure.residuals_percent(charges * 1e-12, peaks)
    assert residuals == pytest.approx(bow / peaks[-1] * 100, abs=1e-9)
    assert numpy.max(numpy.abs(residuals)) == pytest.approx(measure.inl_percent(charges * 1e-12, peaks), abs=1e-12)


def test_residuals_of_three_points():
    residuals = measure.residuals_percent([1e-12, 2e-12, 3e-12], [10.0, 12.0, 10.0])
    assert residuals == pytest.approx([-20 / 3, 40 / 3, -20 / 3], abs=1e-9)


def test_residuals_of_a_line():
    charges = numpy.array(CHARGES_PC) * 1e-12
    assert measure.residuals_percent(charges, 5.8e12 * charges + 0.02) == pytest.approx(numpy.zeros(7), abs=1e-9)


def test_residuals_need_every_peak():
    with pytest.raises(ValueError):
        measure.residuals_percent([1e-12, 2e-12, 5e-12], [5.8, 11.6])


def test_inl_bowed_curve():
    charges = [1, 2, 5, 10, 20, 50, 100]
    peaks = [5.0 * q - 0.004 * q * q for q in charges]
    residuals = line_fit_residuals(charges, peaks)
    expected = max(abs(r) for r in residuals) / peaks[-1] * 100
    assert expected == pytest.approx(1.422, abs=0.001)
    assert measure.inl_percent(charges, peaks) == pytest.approx(expected, rel=1e-9)


def test_inl_uses_peak_at_largest_charge():
    charges = [100, 50, 20, 10, 5, 2, 1]
    peaks = [5.0 * q + 0.004 * q * q for q in charges]
    residuals = line_fit_residuals(charges, peaks)
    expected = max(abs(r) for r in residuals) / peaks[0] * 100
    assert measure.inl_percent(charges, peaks) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_worst_at_either_end(end, sign):
    charges = list(range(1, 12))
    peaks = [10.0 * q for q in charges]
    peaks[end] += sign * 2.0
    residuals = line_fit_residuals(charges, peaks)
    worst = max(range(len(residuals)), key=lambda index: abs(residuals[index]))
    assert worst == (end % len(charges))
    expected = abs(residuals[worst]) / peaks[-1] * 100
    assert measure.inl_percent(charges, peaks) == pytest.approx(expected, rel=1e-9)


def test_inl_three_points_by_hand():
    # Points (0, 0), (1, 1), (2, 4) fit y = 2x - 1/3, with residuals 1/3, -2/3, 1/3.
    assert measure.inl_percent([0, 1, 2], [0, 1, 4]) == pytest.approx(2 / 3 / 4 * 100, rel=1e-9)


@pytest.mark.parametrize("charges, peaks", [
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [1, math.nan, 3]),
    ([1, 2, math.inf], [1, 2, 3]),
    ([1, 2, 3], [1, 2, 0]),
    ([1, 2, 3], [-1, -2, -3]),
])
def test_inl_rejects(charges, peaks):
    with pytest.raises(ValueError):
        measure.inl_percent(charges, peaks)


# INPUT IMPEDANCE

def test_zin_series_rc():
    # 10 ohm in series with 1 nF: |Z| falls with frequency, so the band's low edge is the worst.
    freq = numpy.logspace(3, 9, 601)
    imag = -1 / (2 * math.pi * freq * 1e-9)
    real = numpy.full_like(freq, 10.0)
    expected = math.hypot(10.0, 1 / (2 * math.pi * 1e6 * 1e-9))
    assert expected == pytest.approx(159.47, abs=0.01)
    assert measure.zin_max(freq, real, imag, 1e6, 25e6) == pytest.approx(expected, rel=1e-6)


def test_zin_series_rl():
    # 10 ohm in series with 1 uH: |Z| rises with frequency, so the high edge is the worst.
    freq = numpy.logspace(5, 8, 301)
    imag = 2 * math.pi * freq * 1e-6
    real = numpy.full_like(freq, 10.0)
    expected = math.hypot(10.0, 2 * math.pi * 25e6 * 1e-6)
    assert measure.zin_max(freq, real, imag, 1e6, 25e6) == pytest.approx(expected, rel=1e-3)


def test_zin_ignores_points_outside_band():
    freq = numpy.array([1e5, 1e6, 1e7, 1e8])
    real = numpy.array([500.0, 3.0, 4.0, 500.0])
    imag = numpy.array([0.0, 4.0, 3.0, 0.0])
    assert measure.zin_max(freq, real, imag, 1e6, 1e7) == pytest.approx(5.0)


def test_zin_parallel_rlc_peaks_at_resonance():
    # 50 ohm, 1 uH and 1 nF in parallel resonate at 5.03 MHz, where |Z| is the resistor alone.
    resistance, inductance, capacitance = 50.0, 1e-6, 1e-9
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    freq = numpy.sort(numpy.append(numpy.logspace(6, 8, 201), resonance))
    omega = 2 * math.pi * freq
    impedance = 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    assert measure.zin_max(freq, impedance.real, impedance.imag, 1e6, 25e6) == pytest.approx(50.0, rel=1e-9)
    assert measure.zin_max(freq, impedance.real, impedance.imag, 10e6, 25e6) < 25.0


@pytest.mark.parametrize("reverse", [False, True])
def test_zin_worst_in_either_order(reverse):
    freq = numpy.array([1e6, 2e6, 5e6, 10e6, 25e6])
    real = numpy.array([3.0, 4.0, 6.0, 8.0, 12.0])
    if reverse:
        real = real[::-1]
    assert measure.zin_max(freq, real, numpy.zeros(5), 1e6, 25e6) == pytest.approx(12.0)


def test_zin_sign_of_the_reactance():
    freq = numpy.array([1e6, 1e7])
    real = numpy.array([6.0, 6.0])
    imag = numpy.array([-8.0, 4.0])
    assert measure.zin_max(freq, real, imag, 1e6, 1e7) == pytest.approx(10.0)
    assert measure.zin_max(freq, real, -imag, 1e6, 1e7) == pytest.approx(10.0)


def test_zin_interpolates_band_edges():
    # |Z| rises from 0 to 10 ohm over the grid, so the band's top edge at 5 MHz reads 5 ohm.
    freq = numpy.array([0.0, 10e6])
    assert measure.zin_max(freq, numpy.array([0.0, 10.0]), numpy.zeros(2), 2e6, 5e6) == pytest.approx(5.0)


@pytest.mark.parametrize("low, high", [(1e6, 2e8), (1e4, 1e7), (1e7, 1e6)])
def test_zin_rejects_uncovered_band(low, high):
    freq = numpy.array([1e5, 1e6, 1e7, 1e8])
    with pytest.raises(ValueError):
        measure.zin_max(freq, numpy.ones(4), numpy.zeros(4), low, high)


def test_zin_rejects_garbled():
    freq = numpy.array([1e5, 1e6, 1e7, 1e8])
    with pytest.raises(ValueError):
        measure.zin_max(freq, numpy.array([1, math.nan, 1, 1]), numpy.zeros(4), 1e6, 1e7)
    with pytest.raises(ValueError):
        measure.zin_max(freq, numpy.ones(3), numpy.zeros(4), 1e6, 1e7)


# PULSES

def test_pulses_interpolates_each_edge():
    time = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    signal = [0, 0, 1, 1, 1, 0.5, 0, 0, 1, 0, 0]
    found = measure.pulses(time, signal, 0.25)
    assert found == [pytest.approx((1.25, 5.5)), pytest.approx((7.25, 8.75))]


def test_pulses_none():
    assert measure.pulses([0, 1, 2], [0, 0.1, 0], 0.5) == []


@pytest.mark.parametrize("time, signal", [
    ([0, 1, 2, 3], [0, 1, 1, 1]),
    ([0, 1, 2, 3], [1, 1, 0, 0]),
    ([0, 2, 1, 3], [0, 1, 0, 0]),
    ([0, 1, 2], [0, 1, 0, 0]),
    ([0, 1, 2, 3], [0, math.nan, 0, 0]),
    ([0], [0]),
])
def test_pulses_rejects(time, signal):
    with pytest.raises(ValueError):
        measure.pulses(time, signal, 0.5)


def test_pulses_threshold_on_a_sample():
    # A sample at the threshold is not above it, so the rise leaves from it and the fall ends on it.
    assert measure.pulses([0, 1, 2, 3, 4], [0, 0.5, 1, 0.5, 0], 0.5) == [pytest.approx((1.0, 3.0))]


def test_pulses_slow_rise_fast_fall():
    time = [0, 1, 2, 3, 4, 5, 6]
    signal = [0, 0.2, 0.4, 0.6, 0.8, 1.0, 0]
    rise, fall = measure.pulses(time, signal, 0.5)[0]
    assert rise == pytest.approx(2.5)
    assert fall == pytest.approx(5.5)


def test_pulses_refuses_a_low_going_pulse():
    # Read with its edges swapped, it would be a pulse from 0.33 to 2.67.
    with pytest.raises(ValueError):
        measure.pulses([0, 1, 2, 3], [0.4, 0.1, 0.1, 0.4], 0.3)


def test_pulses_rejects_a_garbled_threshold():
    with pytest.raises(ValueError):
        measure.pulses([0, 1, 2], [0, 1, 0], math.nan)


# FIRES

def test_fires_of_a_clean_record_are_the_rises():
    time = [0, 1, 2, 3, 4, 5, 6, 7]
    signal = [0, 1, 1, 0, 0, 1, 0, 0]
    assert measure.fires(time, signal, 0.5) == pytest.approx([0.5, 4.5])


def test_fires_record_starting_high():
    time = [1, 2, 3, 4, 5, 6]
    signal = [1, 1, 0, 0, 1, 0]
    assert measure.fires(time, signal, 0.5) == pytest.approx([1.0, 4.5])


def test_fires_record_ending_high():
    time = [0, 1, 2, 3, 4, 5]
    signal = [0, 1, 0, 0, 0, 1]
    assert measure.fires(time, signal, 0.5) == pytest.approx([0.5, 4.5])


def test_fires_record_high_throughout():
    assert measure.fires([2, 3, 4], [1, 1, 1], 0.5) == [2.0]


def test_fires_none():
    assert measure.fires([0, 1, 2], [0, 0.4, 0], 0.5) == []


@pytest.mark.parametrize("time, signal, threshold", [
    ([0], [1], 0.5),
    ([0, 1, 2], [0, 1], 0.5),
    ([0, 2, 1], [0, 1, 0], 0.5),
    ([0, 1, 2], [0, math.nan, 0], 0.5),
    ([0, 1, 2], [0, 1, 0], math.nan),
])
def test_fires_rejects(time, signal, threshold):
    with pytest.raises(ValueError):
        measure.fires(time, signal, threshold)


# WINDOWS

STARTS = [3e-6 + index * 1e-6 for index in range(10)]
RISES = [start + 20e-9 for start in STARTS]


def test_windows_clean_train():
    assert measure.window_errors(RISES, STARTS, 1e-6) == (0, 0)


@pytest.mark.parametrize("rises, missed, extra", [
    (RISES[:4] + RISES[5:], 1, 0),
    (RISES + [RISES[4] + 0.5e-6], 0, 1),
    (RISES + [2e-6], 0, 1),
    (RISES + [13.5e-6], 0, 1),
    (RISES[:4] + [RISES[4] + 1e-6] + RISES[5:], 1, 1),
    (RISES[:9] + [STARTS[9] + 1e-6], 1, 1),
    ([RISES[0] - 20e-9] + RISES[1:], 0, 0),
    ([], 10, 0),
])
def test_windows_count_each_fault(rises, missed, extra):
    assert measure.window_errors(sorted(rises), STARTS, 1e-6) == (missed, extra)


def test_windows_rise_on_a_boundary_belongs_to_the_later_window():
    assert measure.window_errors([1.0, 2.0], [0.0, 1.0], 1.0) == (1, 1)
    assert measure.window_errors([0.5, 1.0], [0.0, 1.0], 1.0) == (0, 0)


@pytest.mark.parametrize("rises, starts, width", [
    ([1.0], [0.0, 0.5], 1.0),
    ([1.0], [1.0, 0.0], 0.5),
    ([1.0], [0.0], 0.0),
    ([1.0], [0.0], math.nan),
    ([math.nan], [0.0], 1.0),
    ([1.0], [], 1.0),
])
def test_windows_rejects(rises, starts, width):
    with pytest.raises(ValueError):
        measure.window_errors(rises, starts, width)


# EVENT MATCHING

EVENTS = [(1e-6, 1e-13, True, False), (2e-6, 1e-12, True, True), (5e-6, 1e-10, True, True)]
TIMING = [(1.02e-6, 1.05e-6), (2.01e-6, 2.08e-6), (5.005e-6, 5.3e-6)]
ENERGY = [(2.03e-6, 2.2e-6), (5.02e-6, 6.5e-6)]


def test_match_clean_train():
    assert measure.match_events(EVENTS, TIMING, ENERGY, 50e-9) == (0, [])


@pytest.mark.parametrize("timing, energy, errors", [
    (TIMING[1:], ENERGY, 1),
    (TIMING + [(5.01e-6, 5.02e-6)], ENERGY, 2),
    (TIMING + [(8e-6, 8.1e-6)], ENERGY, 1),
    ([(1.06e-6, 1.07e-6)] + TIMING[1:], ENERGY, 2),
    ([(0.99e-6, 1.01e-6)] + TIMING[1:], ENERGY, 2),
    (TIMING, ENERGY[:1], 1),
    (TIMING, [(1.03e-6, 1.1e-6)] + ENERGY, 1),
    (TIMING, [(0.5e-6, 0.6e-6)] + ENERGY, 1),
    (TIMING, ENERGY + [(5.4e-6, 5.5e-6)], 2),
])
def test_match_counts_each_fault(timing, energy, errors):
    count, descriptions = measure.match_events(EVENTS, timing, energy, 50e-9)
    assert count == errors
    assert len(descriptions) == errors


def test_match_energy_pulse_running_into_next_event():
    events = [(1e-6, 1e-10, True, True), (2e-6, 1e-12, True, True)]
    timing = [(1.01e-6, 1.2e-6), (2.01e-6, 2.05e-6)]
    energy = [(1.02e-6, 2.5e-6)]
    count, _ = measure.match_events(events, timing, energy, 50e-9)
    assert count == 1


# LEVEL

def test_level_of_a_step_before_its_edge():
    time = numpy.linspace(0, 10e-6, 1001)
    signal = numpy.where(time < 5e-6, 0.70, 0.72)
    assert measure.level(time, signal, 4e-6, 5e-6) == pytest.approx(0.70)
    assert measure.level(time, signal, 6e-6, 7e-6) == pytest.approx(0.72)


def test_level_of_a_ramp_is_its_middle():
    time = numpy.linspace(0, 1e-6, 101)
    assert measure.level(time, 2 * time, 0.2e-6, 0.4e-6) == pytest.approx(0.59e-6, rel=1e-6)


def test_level_rejects_a_window_outside_the_record():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.level(time, time, 2e-6, 3e-6)
    with pytest.raises(ValueError):
        measure.level(time, time, 0.5e-6, 0.5e-6)


def test_level_rejects_a_garbled_record():
    with pytest.raises(ValueError):
        measure.level([0, 1, 2], [0.7, float("nan"), 0.7], 0, 3)
    with pytest.raises(ValueError):
        measure.level([0, 2, 1], [0.7, 0.7, 0.7], 0, 3)


# POST SCRIPTS

VDD = 1.2


def post(script, folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            assert name not in found
            found[name] = float(value)
    return found


def write_record(path, time, *signals):
    rows = []
    for index, moment in enumerate(time):
        rows.append("".join(f" {moment:.10e} {signal[index]:.10e}" for signal in signals))
    write(path, rows)


def comparator(time, rises, width=50e-9):
    signal = numpy.zeros_like(time)
    for rise in rises:
        signal[(time >= rise) & (time < rise + width)] = VDD
    return signal


TRIGGER_TIME = numpy.arange(2.5e-6, 13e-6, 1e-9)


@pytest.mark.parametrize("rises, missed, extra", [
    (RISES, 0, 0),
    (RISES[:3] + RISES[4:], 1, 0),
    (RISES + [RISES[6] + 0.4e-6], 0, 1),
    (RISES[:3] + [RISES[3] + 1.5e-6] + RISES[4:], 1, 1),
])
def test_trigger_post(tmp_path, rises, missed, extra):
    write_record(tmp_path / "pulses.txt", TRIGGER_TIME, comparator(TRIGGER_TIME, sorted(rises)))
    done = post("trigger.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"missed_pulses": missed + extra, "extra_pulses": extra, "fired_pulses": len(rises)}


@pytest.mark.parametrize("rises", [[2.5e-6] + RISES, RISES + [12.99e-6]])
def test_trigger_post_fails_on_a_record_high_at_an_end(tmp_path, rises):
    write_record(tmp_path / "pulses.txt", TRIGGER_TIME, comparator(TRIGGER_TIME, rises))
    assert post("trigger.py", tmp_path).returncode != 0


def test_trigger_post_fails_without_a_record(tmp_path):
    assert post("trigger.py", tmp_path).returncode != 0


RAMP_TIME = numpy.arange(25e-6, 230e-6 + 1e-9, 20e-9)


def ramp_run(folder, noise=("1.2", "1.2"), peaks_mv=(705.0, 706.0), rises=((), ()), stop=230e-6):
    lines = ["Circuit: ramp"]
    for index, inner, outer in ((0, "1.80", "1.7"), (1, "2.10", "2.2")):
        if noise[index] is not None:
            lines.append(f"ramp end {index} from {inner} V to {outer} V: noise {noise[index]} mV, "
                         f"threshold 712.8 mV, baseline 702.8 mV")
        time = RAMP_TIME[RAMP_TIME <= stop]
        tout = numpy.full_like(time, 0.7028)
        tout[len(time) // 2] = peaks_mv[index] * 1e-3
        write_record(folder / f"ramp_{index}.txt", time, comparator(time, rises[index], 1e-6), tout)
    write(folder / "run.log", lines)


def test_ramp_post_clean(tmp_path):
    ramp_run(tmp_path)
    done = post("ramp.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({
        "false_fires": 0, "edge_fires": 0, "noise_fires": 0, "ramp_margin_mv": 6.8, "noise_margin_mv": 0.8,
        "noise_mv": 1.2, "threshold_mv": 712.8, "baseline_mv": 702.8, "residual_mv": 3.2})


@pytest.mark.parametrize("settings, fires, edges", [
    ({"rises": ((100e-6,), ())}, 1, 1),
    ({"rises": ((), (25e-6, 200e-6))}, 2, 2),
    ({"rises": ((), (229.5e-6,))}, 1, 1),
    ({"noise": ("1.2", "1.3")}, 0, 0),
    ({"noise": ("1.2", "1.4")}, 1, 0),
    ({"noise": ("1.6", "1.2")}, 1, 0),
    ({"peaks_mv": (712.0, 702.0)}, 1, 0),
    ({"stop": 200e-6}, 200, 200),
])
def test_ramp_post_counts(tmp_path, settings, fires, edges):
    ramp_run(tmp_path, **settings)
    done = post("ramp.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert (found["false_fires"], found["edge_fires"]) == (fires, edges)
    assert found["noise_fires"] == fires - edges


def test_ramp_post_residual_of_the_higher_end(tmp_path):
    ramp_run(tmp_path, peaks_mv=(703.3, 703.1))
    found = figures(post("ramp.py", tmp_path).stdout)
    assert found["residual_mv"] == pytest.approx(0.5)
    assert found["ramp_margin_mv"] == pytest.approx(9.5)


@pytest.mark.parametrize("noise, peaks_mv", [(("1.2", "1.3"), (705.0, 706.0)), (("1.3", "1.2"), (706.0, 705.0))])
def test_ramp_post_noise_margin_of_the_worse_end(tmp_path, noise, peaks_mv):
    ramp_run(tmp_path, noise=noise, peaks_mv=peaks_mv)
    found = figures(post("ramp.py", tmp_path).stdout)
    assert found["noise_margin_mv"] == pytest.approx(0.3)
    assert found["false_fires"] == 0


@pytest.mark.parametrize("noise", [(None, "1.2"), ("1.2", None), ("nan", "1.2"), ("1.2", "x")])
def test_ramp_post_fails_on_a_missing_level(tmp_path, noise):
    ramp_run(tmp_path, noise=noise)
    assert post("ramp.py", tmp_path).returncode != 0


def test_ramp_post_fails_without_a_record(tmp_path):
    ramp_run(tmp_path)
    (tmp_path / "ramp_1.txt").unlink()
    assert post("ramp.py", tmp_path).returncode != 0


def zin_run(folder, resistances):
    freq = numpy.logspace(5, 8, 151)
    for index, resistance in enumerate(resistances):
        imag = -1 / (2 * math.pi * freq * 1e-9)
        write_record(folder / f"zin_{index}.txt", freq, numpy.full_like(freq, resistance), imag)


@pytest.mark.parametrize("resistances", [(10.0, 20.0, 30.0), (30.0, 20.0, 10.0), (10.0, 30.0, 20.0)])
def test_zin_post_worst_trim(tmp_path, resistances):
    zin_run(tmp_path, resistances)
    done = post("zin.py", tmp_path)
    assert done.returncode == 0, done.stderr
    expected = math.hypot(30.0, 1 / (2 * math.pi * 1e6 * 1e-9))
    assert figures(done.stdout)["zin_max_ohm"] == pytest.approx(expected, abs=1e-4)
    assert len([line for line in done.stdout.splitlines() if line.startswith("# trim ")]) == 3


def test_zin_post_fails_on_a_missing_trim(tmp_path):
    zin_run(tmp_path, (10.0, 20.0))
    assert post("zin.py", tmp_path).returncode != 0


def test_zin_post_fails_on_a_short_sweep(tmp_path):
    zin_run(tmp_path, (10.0, 20.0, 30.0))
    rows = (tmp_path / "zin_2.txt").read_text().splitlines()
    write(tmp_path / "zin_2.txt", [row for row in rows if float(row.split()[0]) < 20e6])
    assert post("zin.py", tmp_path).returncode != 0
