# ----------------------------------------------------------------------------
# startup.py  settling time and stress of the ramp and burst
# ----------------------------------------------------------------------------

import sys

from . import bench, raw, signal, stress

BURST_START = 100e-9
BURST_STOP = 300e-9
SPAN = 20e-9
DRIFT_LIMIT = 0.02


def settle_figures(burst, reference):
    """Settling of the burst against the reference run's final amplitude.

    A burst or reference envelope that still drifts by more than 2% between
    its last two 20 ns spans gives the whole burst as the settling time.
    """
    ends, amplitudes = signal.envelope(
        raw.need(burst, "time"), raw.need(burst, "rfout"), bench.F0, BURST_START, BURST_STOP
    )
    reference_time = raw.need(reference, "time")
    reference_stop = reference_time[-1]
    cycles = int((reference_stop - reference_time[0]) * bench.F0 + 1e-9)
    reference_ends, reference_amplitudes = signal.envelope(
        reference_time, raw.need(reference, "rfout"), bench.F0,
        reference_stop - cycles / bench.F0, reference_stop,
    )
    late = reference_ends > reference_ends[-1] - SPAN
    final = float(reference_amplitudes[late].mean())

    burst_drift = signal.drift(ends, amplitudes, BURST_STOP, SPAN)
    reference_drift = signal.drift(reference_ends, reference_amplitudes, reference_ends[-1], SPAN)
    settle = signal.settling(ends, amplitudes, final, BURST_START)
    if burst_drift > DRIFT_LIMIT or reference_drift > DRIFT_LIMIT:
        settle = BURST_STOP - BURST_START
    burst_end = amplitudes[ends > BURST_STOP - SPAN].mean()
    return {
        "settle_ns": settle * 1e9,
        "burst_end_pout_dbm": signal.dbm(burst_end ** 2 / (2 * bench.R_LOAD)),
        "drift_pct": 100 * burst_drift,
        "reference_drift_pct": 100 * reference_drift,
        "final_amp_v": final,
        "burst_end_amp_v": float(amplitudes[-1]),
    }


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
