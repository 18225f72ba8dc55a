# ----------------------------------------------------------------------------
# stress.py  pair and junction voltage maxima of every MOS device
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench, raw


def _voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    return raw.need(vectors, node)


def pair_maxima(devices, vectors, start=None):
    """Largest |gs|, |gd|, |ds| and junction voltages of each device.

    Returns {device name: dict(pair=..., reverse=..., forward=...)}, where
    reverse is the largest reverse bias of a junction to the bulk (the n-well
    to substrate junction counted for a PMOS) and forward the largest forward
    bias of any of them.
    """
    if "time" in vectors:
        time = raw.need(vectors, "time")
        keep = np.ones(time.size, dtype=bool) if start is None else time >= start
    else:
        keep = np.ones(len(next(iter(vectors.values()))), dtype=bool)
    if not keep.any():
        raise raw.RawError("no points in the stress window")
    result = {}
    for device in devices:
        drain, gate, source, bulk = (
            _voltage(vectors, node, keep.size)[keep]
            for node in (device.drain, device.gate, device.source, device.bulk)
        )
        pair = max(
            np.max(np.abs(gate - source)),
            np.max(np.abs(gate - drain)),
            np.max(np.abs(drain - source)),
        )
        if device.polarity == "n":
            junctions = [drain - bulk, source - bulk]
        else:
            junctions = [bulk - drain, bulk - source, bulk]
        reverse = max(np.max(junction) for junction in junctions)
        forward = max(np.max(-junction) for junction in junctions)
        result[device.name] = {"pair": float(pair), "reverse": float(reverse), "forward": float(forward)}
    return result


def worst(devices, maxima, rating, within=""):
    """(value, device name) of the largest pair voltage among devices of a rating.

    within is a name prefix or a list of device names.
    """
    best = None
    for device in devices:
        if device.rating != rating:
            continue
        if isinstance(within, str):
            if not device.name.startswith(within):
                continue
        elif device.name not in within:
            continue
        value = maxima[device.name]["pair"]
        if best is None or value > best[0]:
            best = (value, device.name)
    if best is None:
        raise raw.RawError(f"no {rating} device under '{within}'")
    return best


def report(devices, maxima, prefix, groups):
    """Figures of one stress run: whole amplifier, then each group."""
    lines = []
    for rating in ("lv", "hv"):
        value, name = worst(devices, maxima, rating)
        lines.append(bench.figure(f"{prefix}{rating}_max_v", value))
        lines.append(f"# worst {rating} pair: {name}")
    for label, within in groups:
        printed = 0
        for rating in ("lv", "hv"):
            try:
                value, _ = worst(devices, maxima, rating, within)
            except raw.RawError:
                continue
            lines.append(bench.figure(f"{prefix}{rating}_max_{label}_v", value))
            printed += 1
        if not printed:
            raise raw.RawError(f"group {label} holds no device")
    reverse = max(entry["reverse"] for entry in maxima.values())
    forward = max(entry["forward"] for entry in maxima.values())
    lines.append(bench.figure(f"{prefix}junction_reverse_max_v", reverse))
    lines.append(bench.figure(f"{prefix}junction_forward_max_v", forward))
    return lines


GROUPS = [
    ("core_p", "xpa.xcore_p."),
    ("core_n", "xpa.xcore_n."),
    ("driver_p", "xpa.xdrv_p."),
    ("driver_n", "xpa.xdrv_n."),
    ("bias", "xpa.xbias."),
]


def combine(*runs):
    """Device by device, the larger of each figure over several runs."""
    result = {}
    for maxima in runs:
        for name, entry in maxima.items():
            if name not in result:
                result[name] = dict(entry)
            else:
                for key, value in entry.items():
                    result[name][key] = max(result[name][key], value)
    return result


def main():
    folder = bench.folder()
    devices = bench.devices(folder)
    vectors = raw.read(folder / "stress.raw")
    driven = pair_maxima(devices, vectors)
    idle = combine(
        pair_maxima(devices, raw.read(folder / "idle_en1.raw")),
        pair_maxima(devices, raw.read(folder / "idle_en0.raw")),
    )
    groups = GROUPS + bench.first_inverter_groups(devices)
    for line in report(devices, combine(driven, idle), "", groups):
        print(line)
    for line in report(devices, idle, "idle_", []):
        print(line)
    for side in ("p", "n"):
        drain = raw.need(vectors, f"{bench.TOP}d_{side}")
        print(bench.figure(f"d_peak_{side}_v", float(np.max(drain))))
        idle_na = max(
            float(raw.need(raw.read(folder / name), f"{bench.TOP}xcore_{side}.na")[0])
            for name in ("idle_en1.raw", "idle_en0.raw")
        )
        print(bench.figure(f"na_idle_{side}_v", idle_na))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
