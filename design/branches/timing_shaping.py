"""Ideal shaping added to a timing_tia.py run: SNR at 100 fC from its output noise spectrum and pulse, filtered."""

import argparse
import math
import pathlib

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
STEP = 0.05e-9

# FILTERS
# Each entry is a name, the time constants of added zeros and of added poles, all in ns. Zeros
# cancel the poles that a faster circuit would not have.
FILTERS = [
    ("as simulated", [], []),
    ("one pole 10", [], [10]),
    ("one pole 15", [], [15]),
    ("one pole 20", [], [20]),
    ("two poles 10", [], [10, 10]),
    ("two poles 15", [], [15, 15]),
    ("10, 10 made 15, 15", [10, 10], [15, 15]),
    ("10, 10 made 20, 20", [10, 10], [20, 20]),
    ("10, 10 made 12, 12, 12", [10, 10], [12, 12, 12]),
    ("10, 10 made 15, 15, 15", [10, 10], [15, 15, 15]),
    ("10, 10 made 20, 20, 20", [10, 10], [20, 20, 20]),
]


def pole(signal, tau):
    decay = math.exp(-STEP / tau)
    out = numpy.empty_like(signal)
    state = 0.0
    for index, value in enumerate(signal):
        state = decay * state + (1 - decay) * value
        out[index] = state
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a timing_tia.py run made without --budget")
    folder = pathlib.Path(parser.parse_args().run)
    spectrum = numpy.loadtxt(folder / "noise_spectrum.txt")
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    pulse = numpy.loadtxt(folder / "pulse.txt")
    time = numpy.arange(2.9e-6, 3.6e-6, STEP)
    output = numpy.interp(time, pulse[:, 0], pulse[:, 1])
    output -= output[0]

    for name, zeros, poles in FILTERS:
        zeros = [tau * 1e-9 for tau in zeros]
        poles = [tau * 1e-9 for tau in poles]
        s = 2j * numpy.pi * frequency
        gain = numpy.ones_like(s)
        shaped = output.copy()
        for tau in zeros:
            gain *= 1 + s * tau
            shaped = shaped + tau * numpy.gradient(shaped, STEP)
        for tau in poles:
            gain /= 1 + s * tau
            shaped = pole(shaped, tau)
        noise = math.sqrt(numpy.trapezoid((density * numpy.abs(gain)) ** 2, frequency))
        peak = shaped.max()
        at = (time[numpy.argmax(shaped)] - 3e-6) * 1e9
        print(f"{name:26s} peak {peak * 1e3:6.2f} mV at {at:3.0f} ns, noise {noise * 1e3:5.3f} mV, "
              f"SNR {20 * math.log10(peak / noise):5.2f} dB")


if __name__ == "__main__":
    main()
