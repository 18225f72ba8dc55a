# ----------------------------------------------------------------------------
# startup.py  settling, burst-end power and stress of ramp and bursts
# ----------------------------------------------------------------------------

import sys

from . import bench, raw, signal, stress

SPAN = 20e-9
DRIFT_LIMIT = 0.02


def bursts(vectors):
    """(start, stop) of each span over which the drive envelope is fully on."""
    time = raw.need(vectors, "time")
    envelope = raw.need(vectors, "env")
    found = [
        (left, right) for left, right in signal.plateaus(time, envelope)
        if signal.mean(time, envelope, left, right) > 0.5
    ]
    if not found:
        raise signal.MeasureError("the drive envelope is never on")
    return found


def late_amplitude(ends, amplitudes, stop):
    """Mean envelope over the last SPAN before stop."""
    late = amplitudes[(ends > stop - SPAN) & (ends <= stop + 1e-15)]
    if late.size == 0:
        raise signal.MeasureError(f"no whole cycle in the {SPAN:g} s before {stop:g} s")
    return float(late.mean())


def power_dbm(amplitude):
    return signal.dbm(amplitude ** 2 / (2 * bench.R_LOAD))


def settle_figures(burst, reference):
    """Settling of the first burst against the reference run's final amplitude.

    A burst or reference envelope that still drifts by more than 2% between
    its last two 20 ns spans gives the whole burst as the settling time. A
    second burst, where the run has one, is compared with the reference too.
    """
    time = raw.need(burst, "time")
    output = raw.need(burst, "rfout")
    spans = bursts(burst)
    if len(spans) > 2:
        raise signal.MeasureError(f"{len(spans)} bursts in the run, at most two expected")
    start, stop = spans[0]
    ends, amplitudes = signal.envelope(time, output, bench.F0, start, stop)

    reference_time = raw.need(reference, "time")
    reference_stop = reference_time[-1]
    cycles = int((reference_stop - reference_time[0]) * bench.F0 + 1e-9)
    reference_ends, reference_amplitudes = signal.envelope(
        reference_time, raw.need(reference, "rfout"), bench.F0,
        reference_stop - cycles / bench.F0, reference_stop,
    )
    final = late_amplitude(reference_ends, reference_amplitudes, reference_ends[-1])

    burst_drift = signal.drift(ends, amplitudes, stop, SPAN)
    reference_drift = signal.drift(reference_ends, reference_amplitudes, reference_ends[-1], SPAN)
    settle = signal.settling(ends, amplitudes, final, start)
    if burst_drift > DRIFT_LIMIT or reference_drift > DRIFT_LIMIT:
        settle = stop - start
    burst_end = late_amplitude(ends, amplitudes, stop)
    figures = {
        "settle_ns": settle * 1e9,
        "burst_end_pout_dbm": power_dbm(burst_end),
        "final_pout_dbm": power_dbm(final),
        "burst_end_delta_db": power_dbm(burst_end) - power_dbm(final),
        "drift_pct": 100 * burst_drift,
        "reference_drift_pct": 100 * reference_drift,
        "final_amp_v": final,
        "burst_end_amp_v": float(amplitudes[-1]),
    }
    if len(spans) == 2:
        again, again_stop = spans[1]
        again_ends, again_amplitudes = signal.envelope(time, output, bench.F0, again, again_stop)
        restart_end = late_amplitude(again_ends, again_amplitudes, again_stop)
        figures["restart_end_pout_dbm"] = power_dbm(restart_end)
        figures["restart_end_delta_db"] = power_dbm(restart_end) - power_dbm(final)
        figures["restart_settle_ns"] = 1e9 * signal.settling(again_ends, again_amplitudes, final, again)
    return figures


def main():
    folder = bench.folder()
    burst = raw.read(folder / "startup.raw")
    reference = raw.read(folder / "reference.raw")
    figures = settle_figures(burst, reference)
    for name, value in figures.items():
        print(bench.figure(name, value))

    devices = bench.devices(folder)
    maxima = stress.pair_maxima(devices, burst)
    for line in stress.report(devices, maxima, "", stress.GROUPS):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
