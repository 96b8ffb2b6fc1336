import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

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


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_columns(tmp_path / "absent.txt", 1)


# INL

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
