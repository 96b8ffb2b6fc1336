import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kiesipm import fit  # noqa: E402

FREQ = numpy.logspace(4, 9, 201)
S = 2j * numpy.pi * FREQ


def columns(response):
    return FREQ, response.real, response.imag


# LEVENBERG-MARQUARDT

def test_lm_finds_a_known_minimum():
    params, cost = fit.levenberg_marquardt(lambda p: [p[0] - 3.0, 10 * (p[1] - 0.02)], [1.0, 1.0])
    assert params == pytest.approx([3.0, 0.02], rel=1e-6)
    assert cost < 1e-12


def test_lm_rejects_a_non_positive_start():
    with pytest.raises(ValueError):
        fit.levenberg_marquardt(lambda p: [p[0] - 1], [0.0])


# IMPEDANCE

def test_impedance_of_a_known_network():
    # 9 ohm across 280 nH, then 15 nH in series: the regulated input as the benches see it.
    params, worst = fit.fit_impedance(*columns(fit.impedance(S, 9.0, 280e-9, 15e-9)))
    assert params == pytest.approx([9.0, 280e-9, 15e-9], rel=1e-4)
    assert worst < 1e-4


def test_impedance_series_rc_is_no_fit():
    # A series RC falls with frequency where the model can only rise.
    with pytest.raises(ValueError):
        fit.fit_impedance(*columns(5.0 + 1 / (S * 1e-9)))


def test_impedance_doubled():
    freq, real, imag = columns(fit.impedance(S, 9.0, 280e-9, 15e-9))
    params, _ = fit.fit_impedance(freq, 2 * real, 2 * imag)
    assert params == pytest.approx([18.0, 560e-9, 30e-9], rel=1e-4)


# TIMING

def test_timing_poles_in_either_order():
    for first, second in ((20e-9, 4e-9), (4e-9, 20e-9)):
        params, worst = fit.fit_timing(*columns(fit.timing(S, 17e3, first, second)))
        assert params[0] == pytest.approx(17e3, rel=1e-4)
        assert sorted(params[1:]) == pytest.approx([4e-9, 20e-9], rel=1e-3)
        assert worst < 1e-3


def test_timing_sign_is_kept():
    # An inverted transimpedance cannot be matched by a positive gain.
    _, worst = fit.fit_timing(*columns(-fit.timing(S, 17e3, 20e-9, 4e-9)))
    assert worst > 0.5


# ENERGY

def test_energy_of_a_known_branch():
    truth = [700.0, 50e-9, 3e-9, 1.6e-6]
    params, worst = fit.fit_energy(*columns(fit.energy(S, *truth)))
    assert params[0] == pytest.approx(700.0, rel=1e-3)
    assert sorted(params[1:3]) == pytest.approx([3e-9, 50e-9], rel=1e-2)
    assert params[3] == pytest.approx(1.6e-6, rel=1e-3)
    assert worst < 1e-3


def test_energy_gain_a_tenth():
    params, _ = fit.fit_energy(*columns(fit.energy(S, 70.0, 4e-9, 4e-9, 1.6e-6)))
    assert params[0] == pytest.approx(70.0, rel=1e-3)


# GARBLED AND TRUNCATED

def test_fits_reject_a_nan():
    freq, real, imag = columns(fit.energy(S, 700.0, 50e-9, 3e-9, 1.6e-6))
    real[50] = numpy.nan
    with pytest.raises(ValueError):
        fit.fit_energy(freq, real, imag)


def test_fits_reject_a_sweep_that_misses_the_band():
    freq, real, imag = columns(fit.timing(S, 17e3, 20e-9, 4e-9))
    keep = freq < 1.1e6
    with pytest.raises(ValueError):
        fit.fit_timing(freq[keep], real[keep], imag[keep])


def test_fits_reject_unequal_lengths():
    freq, real, imag = columns(fit.impedance(S, 9.0, 280e-9, 15e-9))
    with pytest.raises(ValueError):
        fit.fit_impedance(freq, real[:-1], imag)


# CLIP

def clipped(current, gain, swing, knee):
    linear = gain * current
    return linear / (1 + numpy.abs(linear / swing) ** knee) ** (1 / knee)


def test_clip_of_a_known_transfer():
    current = numpy.linspace(0, 60e-6, 61)
    gain, swing, knee = fit.fit_clip(current, clipped(current, 18e3, 0.88, 12.0))
    assert gain == pytest.approx(18e3, rel=1e-3)
    assert swing == pytest.approx(0.88, rel=1e-3)
    assert knee == pytest.approx(12.0, rel=1e-2)


def test_clip_knee_is_held_at_thirty():
    current = numpy.linspace(0, 60e-6, 61)
    rise = numpy.minimum(18e3 * current, 0.88)
    assert fit.fit_clip(current, rise)[2] == 30.0


@pytest.mark.parametrize("offset, sign", [(1e-6, 1), (0, -1)])
def test_clip_rejects(offset, sign):
    current = numpy.linspace(offset, 60e-6, 61)
    with pytest.raises(ValueError):
        fit.fit_clip(current, sign * clipped(current - offset, 18e3, 0.88, 12.0))
