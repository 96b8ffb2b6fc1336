import math
import pathlib
import re

import numpy


def _finite(*arrays):
    for array in arrays:
        if not numpy.all(numpy.isfinite(array)):
            raise ValueError("non-finite value in the data")


def _same_length(*arrays):
    if len({len(array) for array in arrays}) != 1:
        raise ValueError("arrays of unequal length")


def _arrays(*values, least=0):
    """The values as float arrays of one length, at least `least` long and finite."""
    arrays = [numpy.asarray(value, dtype=float) for value in values]
    _same_length(*arrays)
    if len(arrays[0]) < least:
        raise ValueError(f"need at least {least} points")
    _finite(*arrays)
    return arrays


def _increasing(axis):
    if len(axis) > 1 and not numpy.all(numpy.diff(axis) > 0):
        raise ValueError("the x axis does not increase")


def read_columns(path, count):
    """Read an ngspice wrdata file of `count` vectors; return the x axis and one array per vector."""
    if count < 1:
        raise ValueError("need at least one vector")
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    table = numpy.array(rows).T
    _finite(table)
    axis = table[0]
    for column in range(2, 2 * count, 2):
        if not numpy.array_equal(table[column], axis):
            raise ValueError(f"{path}: vectors on different x axes")
    _increasing(axis)
    return [axis] + [table[column] for column in range(1, 2 * count, 2)]


def residuals_percent(charges, peaks):
    """Residuals from a least-squares line, in percent of the peak at the largest charge."""
    charges, peaks = _arrays(charges, peaks, least=3)

    full_scale = peaks[numpy.argmax(charges)]
    if full_scale <= 0:
        raise ValueError("full scale is not positive")
    matrix = numpy.column_stack([charges, numpy.ones_like(charges)])
    coefficients = numpy.linalg.lstsq(matrix, peaks, rcond=None)[0]
    return (peaks - matrix @ coefficients) / full_scale * 100


def inl_percent(charges, peaks):
    """Largest residual from a least-squares line, in percent of the peak at the largest charge."""
    return float(numpy.max(numpy.abs(residuals_percent(charges, peaks))))


def echoed_peaks(text, charges, prefix="peak", source="the log"):
    """Values of the lines 'PREFIX_CHARGE = VALUE' that a deck echoes, in the order of charges.

    Each charge must appear exactly once, with a positive and finite value.
    """
    pattern = re.compile(rf"^{prefix}_(\d+)\s*=\s*(\S+)$")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(f"{prefix}_"):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"{source}:{number}: unreadable {prefix} line")
        charge = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{source}:{number}: not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{source}:{number}: {prefix} {value} is not positive and finite")
        if charge in found:
            raise ValueError(f"{source}:{number}: second {prefix} for {charge} pC")
        found[charge] = value

    missing = [charge for charge in charges if charge not in found]
    if missing:
        raise ValueError(f"{source}: no {prefix} for {missing} pC")
    return [found[charge] for charge in charges]


def echoed_events(text, source="the log"):
    """(start, charge) of each line 'event START CHARGE' that a deck echoes; at least one."""
    pattern = re.compile(r"^event (\S+) (\S+)$")
    events = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("event "):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"{source}:{number}: unreadable event line")
        try:
            start, charge = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise ValueError(f"{source}:{number}: not a number") from None
        if not (math.isfinite(start) and math.isfinite(charge)):
            raise ValueError(f"{source}:{number}: not finite")
        events.append((start, charge))
    if not events:
        raise ValueError(f"{source}: no events")
    return events


def zin_max(freq, real, imag, low, high):
    """Largest |Z| over the band [low, high]; the band edges are interpolated when not on the grid."""
    freq, real, imag = _arrays(freq, real, imag)
    _increasing(freq)
    if not low < high:
        raise ValueError("empty band")
    if len(freq) == 0 or freq[0] > low or freq[-1] < high:
        raise ValueError("the data do not cover the band")

    magnitude = numpy.hypot(real, imag)
    inside = magnitude[(freq >= low) & (freq <= high)]
    edges = numpy.interp([low, high], freq, magnitude)
    return float(max(numpy.max(edges), numpy.max(inside, initial=0.0)))


def pulses(time, signal, threshold):
    """(rise, fall) times where the signal goes above the threshold and back, linearly interpolated."""
    time, signal = _arrays(time, signal, least=2)
    _increasing(time)
    _finite([threshold])
    if signal[0] > threshold:
        raise ValueError("record starts above the threshold")
    if signal[-1] > threshold:
        raise ValueError("record ends above the threshold")

    above = signal > threshold
    edges = numpy.flatnonzero(above[1:] != above[:-1]) + 1
    crossings = []
    for index in edges:
        before, after = signal[index - 1], signal[index]
        fraction = (threshold - before) / (after - before)
        crossings.append(float(time[index - 1] + fraction * (time[index] - time[index - 1])))
    return list(zip(crossings[0::2], crossings[1::2]))


def fires(time, signal, threshold):
    """Rise times of a comparator record that may start or end above the threshold.

    A record that starts above the threshold fires at its first sample; one that ends above it
    keeps the rise of its last pulse.
    """
    time, signal = _arrays(time, signal, least=2)
    _increasing(time)

    # Both ends get one more sample at the threshold, which is not above it, so pulses sees a
    # record that starts and ends low.
    padded_time = numpy.concatenate([[2 * time[0] - time[1]], time, [2 * time[-1] - time[-2]]])
    padded = numpy.concatenate([[threshold], signal, [threshold]])
    return [max(rise, float(time[0])) for rise, _ in pulses(padded_time, padded, threshold)]


def window_errors(rises, starts, width):
    """Missed and extra rises where each window from a start to start + width wants one rise.

    A window without a rise is missed. Every rise beyond the first in a window is extra, and so
    is every rise in no window.
    """
    rises = _arrays(rises)[0]
    starts = _arrays(starts, least=1)[0]
    _increasing(starts)
    if not width > 0:
        raise ValueError("the window is empty")
    # Starts on a regular grid can fall short of the width by rounding, which is no overlap.
    if numpy.any(numpy.diff(starts) < width * (1 - 1e-9)):
        raise ValueError("the windows overlap")

    counts = [int(numpy.sum((rises >= start) & (rises < start + width))) for start in starts]
    missed = counts.count(0)
    extra = sum(count - 1 for count in counts if count > 1) + len(rises) - sum(counts)
    return missed, extra


def level(time, signal, start, stop):
    """Mean of the samples at start <= time < stop, for a baseline before an event."""
    time, signal = _arrays(time, signal, least=1)
    _increasing(time)
    if not stop > start:
        raise ValueError("the window is empty")
    inside = (time >= start) & (time < stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two samples from {start} to {stop}")
    return float(signal[inside].mean())


def match_events(expected, timing, energy, window):
    """Count missing, extra and out-of-order pulses against the expected events.

    expected holds (start, charge, wants_timing, wants_energy). A timing pulse belongs to an
    event when it rises within `window` after the start. An energy pulse belongs to the last
    event that started before it rises.
    """
    events = sorted(expected, key=lambda event: event[0])
    errors = []

    # ORDER
    for name, train in (("timing", timing), ("energy", energy)):
        for index in range(1, len(train)):
            if train[index][0] < train[index - 1][1]:
                errors.append(f"{name} pulse at {train[index][0] * 1e6:.3f} us is out of order")

    # TIMING
    claimed = set()
    for start, charge, wants_timing, _ in events:
        found = [index for index, pulse in enumerate(timing) if start <= pulse[0] <= start + window]
        claimed.update(found)
        wanted = 1 if wants_timing else 0
        if len(found) != wanted:
            errors.extend([f"event at {start * 1e6:.3f} us ({charge * 1e12:g} pC): "
                           f"{len(found)} timing pulses, expected {wanted}"] * abs(len(found) - wanted))
    for index, pulse in enumerate(timing):
        if index not in claimed:
            errors.append(f"timing pulse at {pulse[0] * 1e6:.3f} us belongs to no event")

    # ENERGY
    starts = [event[0] for event in events] + [math.inf]
    owned = [[] for _ in events]
    for pulse in energy:
        owner = numpy.searchsorted(starts, pulse[0], side="right") - 1
        if owner < 0:
            errors.append(f"energy pulse at {pulse[0] * 1e6:.3f} us comes before every event")
        else:
            owned[owner].append(pulse)
    for (start, charge, _, wants_energy), found in zip(events, owned):
        wanted = 1 if wants_energy else 0
        if len(found) != wanted:
            errors.extend([f"event at {start * 1e6:.3f} us ({charge * 1e12:g} pC): "
                           f"{len(found)} energy pulses, expected {wanted}"] * abs(len(found) - wanted))
    return len(errors), errors
