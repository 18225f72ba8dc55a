# ----------------------------------------------------------------------------
# signal.py  phasors, envelopes, spurs and settling of sampled waveforms
# ----------------------------------------------------------------------------

import numpy as np

POINTS_PER_CYCLE = 128


class MeasureError(Exception):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values that are not finite")
    return time, values


def window(time, frequency, cycles, end=None):
    """Start and end of the last whole cycles before end (default: the last point)."""
    time = np.asarray(time, dtype=float)
    stop = time[-1] if end is None else end
    start = stop - cycles / frequency
    if cycles < 1 or start < time[0] - 1e-15:
        raise MeasureError(f"{cycles} cycles do not fit in the record")
    return start, stop


def resample(time, values, start, stop, count):
    """Uniform samples on [start, stop), count of them, by linear interpolation."""
    time, values = _check(time, values)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, stop, harmonic=1):
    """Complex amplitude of a harmonic over whole cycles in [start, stop].

    x(t) = Re(A exp(j w t)) gives A, so the amplitude is abs(A).
    """
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * max(whole, 1):
        raise MeasureError(f"window holds {cycles:.6f} cycles, not a whole number")
    count = whole * POINTS_PER_CYCLE * max(1, harmonic)
    grid, samples = resample(time, values, start, stop, count)
    rotation = np.exp(-2j * np.pi * harmonic * frequency * grid)
    return 2.0 * np.mean(samples * rotation)


def plateaus(time, level, shortest=10e-9):
    """(start, stop) of each span of at least shortest over which level holds still."""
    time, level = _check(time, level)
    still = np.abs(np.diff(level)) <= 1e-6 * max(1.0, float(np.max(np.abs(level))))
    spans = []
    start = None
    for index, flat in enumerate(still):
        if flat and start is None:
            start = time[index]
        if not flat and start is not None:
            spans.append((start, time[index]))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return [(left, right) for left, right in spans if right - left >= shortest]


def mean(time, values, start, stop):
    """Time average over [start, stop] (trapezoidal, on the raw points)."""
    time, values = _check(time, values)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def duty(time, values, threshold, start, stop):
    """Share of [start, stop] for which values lie above threshold."""
    grid, samples = resample(time, values, start, stop, 200000)
    return float(np.mean(samples > threshold))


def envelope(time, values, frequency, start, stop):
    """Amplitude of the fundamental cycle by cycle: (end times, amplitudes)."""
    cycles = int(np.floor((stop - start) * frequency + 1e-9))
    if cycles < 1:
        raise MeasureError("no whole cycle in the window")
    period = 1.0 / frequency
    ends = []
    amplitudes = []
    for index in range(cycles):
        left = start + index * period
        ends.append(left + period)
        amplitudes.append(abs(phasor(time, values, frequency, left, left + period)))
    return np.array(ends), np.array(amplitudes)


def spur_dbc(time, values, frequency, start, stop, guard_bins=2):
    """Largest line that is no harmonic of frequency, in dB below the fundamental.

    A Hann window over whole cycles; bins within guard_bins of a harmonic
    (and of DC) are not spurs.
    """
    cycles = round((stop - start) * frequency)
    count = cycles * 64
    grid, samples = resample(time, values, start, stop, count)
    samples = samples - np.mean(samples)
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count)))
    bins = np.arange(spectrum.size)
    offset = np.abs(((bins + cycles / 2) % cycles) - cycles / 2)
    spurs = spectrum[offset > guard_bins]
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    if spurs.size == 0:
        raise MeasureError("window too short to tell spurs from harmonics")
    return 20.0 * np.log10(max(spurs.max(), 1e-30) / fundamental)


def settling(ends, amplitudes, final, start, band=0.10):
    """Time after start at which the envelope last lay outside band of final.

    The band is relative to final, which comes from a settled reference.
    """
    ends = np.asarray(ends, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if ends.size == 0 or ends.shape != amplitudes.shape:
        raise MeasureError("no envelope")
    if not final > 0:
        raise MeasureError("the final amplitude must be positive")
    outside = np.abs(amplitudes - final) > band * final
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(0.0, ends[last] - start)


def drift(ends, amplitudes, stop, span):
    """Relative change of the mean envelope between the last two spans before stop."""
    ends = np.asarray(ends, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    late = amplitudes[(ends > stop - span) & (ends <= stop + 1e-15)]
    early = amplitudes[(ends > stop - 2 * span) & (ends <= stop - span + 1e-15)]
    if late.size == 0 or early.size == 0:
        raise MeasureError("the envelope does not cover two spans")
    if early.mean() <= 0:
        raise MeasureError("no amplitude in the earlier span")
    return abs(late.mean() - early.mean()) / early.mean()


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts} is not positive")
    return 10.0 * np.log10(watts / 1e-3)
