# ----------------------------------------------------------------------------
# stress.py  pair, junction and substrate voltages of every MOS device
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench, netlist, raw, signal

STEADY_SPAN = 20e-9
SUBSTRATE = "0"
SUBSTRATE_FIGURES = [
    ("drain", "hv_drain_sub_max", "drain to substrate"),
    ("source", "hv_source_sub_max", "source to substrate"),
    ("gate", "hv_gate_sub_max", "gate to substrate"),
    ("well", "hv_well_sub_max", "well to substrate"),
    ("gate_bulk", "hv_gate_bulk_max", "gate to bulk"),
]


def _voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    return raw.need(vectors, node)


def _keep(vectors, start, stop):
    if "time" in vectors:
        time = raw.need(vectors, "time")
        keep = np.ones(time.size, dtype=bool)
        if start is not None:
            keep &= time >= start
        if stop is not None:
            keep &= time <= stop
    else:
        keep = np.ones(len(next(iter(vectors.values()))), dtype=bool)
    if not keep.any():
        raise raw.RawError("no points in the stress window")
    return keep


def pair_maxima(devices, vectors, start=None, stop=None):
    """Largest pair, junction and substrate voltages of each device.

    Returns {device name: dict(pair=..., reverse=..., forward=..., drain=...,
    source=..., gate=..., well=...)}, where reverse is the largest reverse
    bias of a junction to the bulk (the n-well to substrate junction counted
    for a PMOS), forward the largest forward bias of any of them, and drain,
    source and gate the largest magnitude of each terminal against the
    substrate. well is that of a PMOS well and is left out for an NMOS.
    """
    keep = _keep(vectors, start, stop)
    substrate = _voltage(vectors, SUBSTRATE, keep.size)[keep]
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
            junctions = [bulk - drain, bulk - source, bulk - substrate]
        entry = {
            "pair": float(pair),
            "reverse": float(max(np.max(junction) for junction in junctions)),
            "forward": float(max(np.max(-junction) for junction in junctions)),
            "drain": float(np.max(np.abs(drain - substrate))),
            "source": float(np.max(np.abs(source - substrate))),
            "gate": float(np.max(np.abs(gate - substrate))),
            "gate_bulk": float(np.max(np.abs(gate - bulk))),
        }
        if device.polarity == "p":
            entry["well"] = float(np.max(np.abs(bulk - substrate)))
        result[device.name] = entry
    return result


def _member(device, within):
    if isinstance(within, str):
        return device.name.startswith(within)
    return device.name in within


def largest(devices, maxima, key, rating, within="", polarity=None):
    """(value, device name) of the largest figure key among devices of a rating.

    within is a name prefix or a list of device names.
    """
    best = None
    for device in devices:
        if device.rating != rating or not _member(device, within):
            continue
        if polarity is not None and device.polarity != polarity:
            continue
        value = maxima[device.name][key]
        if best is None or value > best[0]:
            best = (value, device.name)
    if best is None:
        raise raw.RawError(f"no {rating} device under '{within}'")
    return best


def worst(devices, maxima, rating, within=""):
    """(value, device name) of the largest pair voltage among devices of a rating."""
    return largest(devices, maxima, "pair", rating, within)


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


def substrate_report(devices, maxima, groups):
    """Largest sg13_hv terminal voltages against the substrate and gate against bulk, whole and by group."""
    lines = []
    for key, stem, words in SUBSTRATE_FIGURES:
        polarity = "p" if key == "well" else None
        value, name = largest(devices, maxima, key, "hv", "", polarity)
        lines.append(bench.figure(f"{stem}_v", value))
        lines.append(f"# largest hv {words}: {name}")
        for label, within in groups:
            try:
                value, _ = largest(devices, maxima, key, "hv", within, polarity)
            except raw.RawError:
                continue
            lines.append(bench.figure(f"{stem}_{label}_v", value))
    return lines


GROUPS = [
    ("core_p", "xpa.xcore_p."),
    ("core_n", "xpa.xcore_n."),
    ("driver_p", "xpa.xdrv_p."),
    ("driver_n", "xpa.xdrv_n."),
    ("bias", "xpa.xbias."),
]
CORE_GROUPS = GROUPS[:2]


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


# ============================================================================
# Drive stop
# ============================================================================

def drive_stop(vectors):
    """Last time at which the drive envelope env is at its full level.

    A drive that has not fallen to zero by the end of the record fails,
    because the stop would then go unjudged.
    """
    time = raw.need(vectors, "time")
    envelope = raw.need(vectors, "env")
    full = float(np.max(envelope))
    if not full > 0:
        raise raw.RawError("the drive envelope is never on")
    last = np.nonzero(envelope >= full * (1 - 1e-9))[0][-1]
    if last == time.size - 1 or abs(envelope[-1]) > 1e-6 * full:
        raise raw.RawError("the drive does not stop before the end of the run")
    if time[last] - time[0] < 2 * STEADY_SPAN:
        raise raw.RawError("the drive stops before two steady windows have passed")
    return float(time[last])


def windows(vectors, stop):
    """Start, steady state and stop as (label, start, stop) windows."""
    time = raw.need(vectors, "time")
    steady = stop - STEADY_SPAN
    return [
        ("start", float(time[0]), steady),
        ("steady", steady, stop),
        ("stop", stop, float(time[-1])),
    ]


def window_report(devices, vectors, stop):
    lines = []
    for label, start, end in windows(vectors, stop):
        maxima = pair_maxima(devices, vectors, start, end)
        for rating in ("lv", "hv"):
            value, name = worst(devices, maxima, rating)
            lines.append(bench.figure(f"{rating}_max_{label}_v", value))
            lines.append(f"# worst {rating} pair in the {label}: {name}")
    return lines


def creep(devices, vectors, stop):
    """Change of the largest sg13_hv pair between the two halves of the steady window."""
    half = STEADY_SPAN / 2
    early = pair_maxima(devices, vectors, stop - STEADY_SPAN, stop - half)
    late = pair_maxima(devices, vectors, stop - half, stop)
    return worst(devices, late, "hv")[0] - worst(devices, early, "hv")[0]


# ============================================================================
# Detector wells
# ============================================================================

def detectors(devices):
    """The sg13_hv PMOS devices of the stack halves, whose wells float on the detector."""
    found = [
        device for device in devices
        if device.rating == "hv" and device.polarity == "p"
        and any(device.name.startswith(prefix) for _, prefix in CORE_GROUPS)
    ]
    if not found:
        raise raw.RawError("no detector device in the stack halves")
    return found


def tag(device):
    for label, prefix in CORE_GROUPS:
        if device.name.startswith(prefix):
            return f"{label}_{device.name[len(prefix):].replace('.', '_')}"
    raise raw.RawError(f"{device.name} is not in a stack half")


def well_currents(devices, vectors, start, stop):
    """Mean over [start, stop] and peak over the record of each device's bulk current, in uA.

    PSP gives the bulk current positive when the well junction conducts
    forward, for either polarity.
    """
    time = raw.need(vectors, "time")
    result = {}
    for device in devices:
        current = raw.need(vectors, netlist.bulk_current(device))
        result[device.name] = (
            1e6 * signal.mean(time, current, start, stop),
            1e6 * float(np.max(current)),
        )
    return result


def detector_report(devices, maxima, vectors, stop):
    found = detectors(devices)
    steady = pair_maxima(found, vectors, stop - STEADY_SPAN, stop)
    lines = [
        bench.figure("det_junction_forward_max_v", max(maxima[device.name]["forward"] for device in found)),
        bench.figure("det_junction_forward_steady_v", max(entry["forward"] for entry in steady.values())),
    ]
    currents = well_currents(found, vectors, stop - STEADY_SPAN, stop)
    for device in found:
        mean, peak = currents[device.name]
        lines.append(bench.figure(f"well_mean_{tag(device)}_ua", mean))
        lines.append(bench.figure(f"well_peak_{tag(device)}_ua", peak))
    return lines


# ============================================================================
# Bench figures
# ============================================================================

def main():
    folder = bench.folder()
    devices = bench.devices(folder)
    vectors = raw.read(folder / "stress.raw")
    stop = drive_stop(vectors)
    driven = pair_maxima(devices, vectors)
    idle = combine(
        pair_maxima(devices, raw.read(folder / "idle_en1.raw")),
        pair_maxima(devices, raw.read(folder / "idle_en0.raw")),
    )
    every = combine(driven, idle)
    groups = GROUPS + bench.first_inverter_groups(devices)

    for line in report(devices, every, "", groups):
        print(line)
    for line in report(devices, idle, "idle_", []):
        print(line)
    for line in window_report(devices, vectors, stop):
        print(line)
    print(bench.figure("hv_creep_v", creep(devices, vectors, stop)))
    for line in substrate_report(devices, every, GROUPS):
        print(line)
    for line in detector_report(devices, every, vectors, stop):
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
