# ----------------------------------------------------------------------------
# staircase.py  table rows from a staircase of drive levels
# ----------------------------------------------------------------------------

import numpy as np

from measure import bench, raw, signal

CYCLES              = 20      # whole cycles per level that the figures use
LEAST_RUN           = 4       # cycles of one amplitude that make a level
SAME_LEVEL          = 1e-3    # relative change of amplitude within a level
UNDRIVEN            = 1e-4    # of the largest source amplitude
ANTIPHASE_TOLERANCE = 0.02    # common part of the two sources against their difference


# ============================================================================
# Levels
# ============================================================================

def levels_from_envelope(time, envelope):
    """Spans over which the drive envelope holds a level other than zero."""
    spans = signal.plateaus(time, envelope)
    peak = float(np.max(np.abs(envelope)))
    return [(left, right) for left, right in spans
            if abs(signal.mean(time, envelope, left, right)) > UNDRIVEN * peak]


def levels_from_source(time, source):
    """Spans of at least LEAST_RUN cycles over which the source's amplitude holds.

    Cycles that straddle a step take an amplitude between the two levels and
    are left out.
    """
    ends, amplitudes = signal.envelope(time, source, bench.F0, time[0], time[-1])
    period = 1 / bench.F0
    peak = amplitudes.max()
    spans = []
    first = 0
    for index in range(1, amplitudes.size + 1):
        closed = index == amplitudes.size or (
            abs(amplitudes[index] - amplitudes[index - 1])
            > SAME_LEVEL * max(amplitudes[index], amplitudes[index - 1]))
        if not closed:
            continue
        if index - first >= LEAST_RUN and amplitudes[first:index].mean() > UNDRIVEN * peak:
            spans.append((ends[first] - period, ends[index - 1]))
        first = index
    return spans


def levels(vectors):
    """(start, stop) of each driven level, from the envelope vector env where
    the record holds one, else from the amplitude of src_p."""
    time = raw.need(vectors, "time")
    if "env" in vectors:
        found = levels_from_envelope(time, raw.need(vectors, "env"))
    else:
        found = levels_from_source(time, raw.need(vectors, "src_p"))
    if not found:
        raise signal.MeasureError("the record holds no driven level")
    return found


# ============================================================================
# Rows
# ============================================================================

def level_row(vectors, start, stop):
    """Available power per input, output power and output phase over [start, stop]."""
    time = raw.need(vectors, "time")

    def fundamental(name):
        return signal.phasor(time, raw.need(vectors, name), bench.F0, start, stop)

    positive, negative, output = fundamental("src_p"), fundamental("src_n"), fundamental("rfout")
    difference = (positive - negative) / 2
    if abs(positive + negative) / 2 > ANTIPHASE_TOLERANCE * abs(difference):
        raise signal.MeasureError(f"the sources are not in antiphase from {start:g} to {stop:g} s")

    # An emf of amplitude E behind R makes E^2 / 8R available.
    available = (abs(positive) ** 2 + abs(negative) ** 2) / 2 / (8 * bench.R_SOURCE)
    delivered = abs(output) ** 2 / (2 * bench.R_LOAD)
    return {
        "pin_dbm": float(signal.dbm(available)),
        "pout_dbm": float(signal.dbm(delivered)),
        "phase_deg": float(np.degrees(np.angle(output / difference))),
    }


def rows(vectors, vbat_v, code, cycles=CYCLES):
    """One table row per driven level, over the last cycles whole cycles of each."""
    result = []
    for left, right in levels(vectors):
        if (right - left) * bench.F0 < cycles - 1e-6:
            raise signal.MeasureError(f"the level from {left:g} to {right:g} s holds fewer than {cycles} cycles")
        row = {"vbat_v": float(vbat_v), "code": int(code)}
        row.update(level_row(vectors, right - cycles / bench.F0, right))
        result.append(row)
    return result


def read(path, vbat_v, code, cycles=CYCLES):
    return rows(raw.read(path), vbat_v, code, cycles)
