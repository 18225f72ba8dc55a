# ----------------------------------------------------------------------------
# states.py  crossings of the broken g3 loop
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench, raw, signal

CYCLES = 24
MINIMUM_POINTS = 3


def points(vectors):
    """Forced level, mean network current and mean pk at the end of each step."""
    time = raw.need(vectors, "time")
    level = raw.need(vectors, "fp")
    current = raw.need(vectors, "i(vfp)")
    detector = raw.need(vectors, "xcp.pk")
    found = []
    for left, right in signal.plateaus(time, level):
        start, stop = signal.window(time, bench.F0, CYCLES, right)
        if start < left:
            raise signal.MeasureError(f"the step from {left:g} s is shorter than {CYCLES} cycles")
        found.append({
            "level": signal.mean(time, level, start, stop),
            "current": signal.mean(time, current, start, stop),
            "pk": signal.mean(time, detector, start, stop),
        })
    return found


def crossings(points):
    """Levels at which the network current changes sign, lowest first.

    The current is what the network pushes into the forcing source, so it is
    positive below a state and negative above a stable one.
    """
    if len(points) < MINIMUM_POINTS:
        raise signal.MeasureError(f"{len(points)} forced levels, at least {MINIMUM_POINTS} needed")
    ordered = sorted(points, key=lambda entry: entry["level"])
    levels = np.array([entry["level"] for entry in ordered])
    currents = np.array([entry["current"] for entry in ordered])
    if np.any(np.diff(levels) <= 0):
        raise signal.MeasureError("two forced levels are equal")
    found = []
    for index in range(levels.size - 1):
        left, right = currents[index], currents[index + 1]
        if left == 0:
            found.append(float(levels[index]))
        elif left * right < 0:
            share = left / (left - right)
            found.append(float(levels[index] + share * (levels[index + 1] - levels[index])))
    if currents[-1] == 0:
        found.append(float(levels[-1]))
    return found


def main():
    found_points = points(raw.read(bench.folder() / "states.raw"))
    found = crossings(found_points)
    print(bench.figure("crossings", len(found)))
    for index, level in enumerate(found):
        print(bench.figure(f"state_{index + 1}_g3_v", level))
    for entry in sorted(found_points, key=lambda item: item["level"]):
        name = f"{entry['level']:.2f}".replace(".", "p")
        print(bench.figure(f"current_at_{name}_ua", entry["current"] * 1e6))
        print(bench.figure(f"pk_at_{name}_v", entry["pk"]))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
