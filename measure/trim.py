# ----------------------------------------------------------------------------
# trim.py  bias levels and stack stress at each trim code
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench, raw, signal, stress

CYCLES = 24
BITS = ("trim3", "trim2", "trim1", "trim0")


def code_of(levels, vdd):
    """Binary code of the trim pins, from their mean levels."""
    code = 0
    for level in levels:
        code = 2 * code + (1 if level > vdd / 2 else 0)
    return code


def steps(vectors):
    """{code: (start, stop)} of the last cycles of each held code."""
    time = raw.need(vectors, "time")
    pins = [raw.need(vectors, name) for name in BITS]
    vdd = raw.need(vectors, "vdd")
    held = np.zeros(time.size)
    for weight, pin in zip((8, 4, 2, 1), pins):
        held = held + weight * (pin > vdd / 2)
    found = {}
    for left, right in signal.plateaus(time, held):
        start, stop = signal.window(time, bench.F0, CYCLES, right)
        if start < left:
            raise signal.MeasureError(f"code held from {left:g} s for under {CYCLES} cycles")
        levels = [signal.mean(time, pin, start, stop) for pin in pins]
        code = code_of(levels, signal.mean(time, vdd, start, stop))
        if code in found:
            raise signal.MeasureError(f"code {code} is held twice")
        found[code] = (start, stop)
    return found


def code_figures(vectors, devices, code, start, stop):
    time = raw.need(vectors, "time")
    figures = {}
    for node in ("g3", "pk"):
        values = raw.need(vectors, f"{bench.TOP}xcore_p.{node}")
        figures[f"{node}_code{code}_v"] = signal.mean(time, values, start, stop)
    figures[f"t_code{code}_v"] = signal.mean(time, raw.need(vectors, f"{bench.TOP}t_p"), start, stop)
    out = signal.phasor(time, raw.need(vectors, "rfout"), bench.F0, start, stop)
    figures[f"pout_code{code}_dbm"] = signal.dbm(abs(out) ** 2 / (2 * bench.R_LOAD))
    inside = (time >= start) & (time <= stop)
    window = {name: values[inside] for name, values in vectors.items()}
    maxima = stress.pair_maxima(devices, window)
    for label in ("xm2", "xm3"):
        names = [f"{bench.TOP}xcore_{side}.{label}" for side in ("p", "n")]
        value, _ = stress.worst(devices, maxima, "hv", names)
        figures[f"{label[1:]}_code{code}_v"] = value
    return figures


def trim_figures(runs, devices):
    """Figures of each held code over one or more runs, and the moves of g3."""
    figures = {}
    held = set()
    for vectors in runs:
        for code, (start, stop) in steps(vectors).items():
            if code in held:
                raise signal.MeasureError(f"code {code} is held twice")
            held.add(code)
            figures.update(code_figures(vectors, devices, code, start, stop))
    for code in (0, 8, 15):
        if code not in held:
            raise signal.MeasureError(f"code {code} is not held in the runs")
    figures["trim_down_v"] = figures["g3_code8_v"] - figures["g3_code0_v"]
    figures["trim_up_v"] = figures["g3_code15_v"] - figures["g3_code8_v"]
    return figures


def main():
    folder = bench.folder()
    runs = [raw.read(path) for path in sorted(folder.glob("trim_*.raw"))]
    for name, value in trim_figures(runs, bench.devices(folder)).items():
        print(bench.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
