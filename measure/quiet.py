# ----------------------------------------------------------------------------
# quiet.py  output power and idle current without drive
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench, raw, signal

SPAN = 50e-9


def quiet_figures(vectors):
    """Output power over the last 50 ns, DC removed, and the idle currents."""
    time = raw.need(vectors, "time")
    stop = time[-1]
    start = stop - SPAN
    output = raw.need(vectors, "rfout")
    level = signal.mean(time, output, start, stop)
    power = signal.mean(time, (output - level) ** 2, start, stop) / bench.R_LOAD
    figures = {"pout_nw": power * 1e9}
    total = 0.0
    for rail in ("vbat", "vdd"):
        current = -signal.mean(time, raw.need(vectors, f"i({rail})"), start, stop)
        figures[f"idle_{rail}_ma"] = current * 1e3
        total += current
    figures["idle_ma"] = total * 1e3
    for side in ("p", "n"):
        keep = time >= start
        figures[f"g1_idle_max_{side}_v"] = float(np.max(raw.need(vectors, f"{bench.TOP}g1_{side}")[keep]))
        figures[f"na_idle_end_{side}_v"] = float(raw.need(vectors, f"{bench.TOP}xcore_{side}.na")[-1])
    return figures


def main():
    vectors = raw.read(bench.folder() / "quiet.raw")
    for name, value in quiet_figures(vectors).items():
        print(bench.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
