# ----------------------------------------------------------------------------
# merge.py  extracted fingers merged back into their drawn units
# ----------------------------------------------------------------------------

import sys

from measure.netlist import NetlistError, instances_of, number
from measure.wells import WellError, junction_lines, wells_of

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = {"ad": "as", "pd": "ps"}
PER_UNIT = {"ad", "as", "pd", "ps", "m"}


class MergeError(Exception):
    pass


class Device:
    """One x line: nodes, model and parameters in their written order."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        positional, self.parameters = [], {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise MergeError(f"bad parameter {word!r}: {line}")
                self.parameters[key.lower()] = value
            elif self.parameters:
                raise MergeError(f"node after the parameters: {line}")
            else:
                positional.append(word)
        if len(positional) < 2:
            raise MergeError(f"no nodes or no model: {line}")
        self.nodes, self.model = positional[:-1], positional[-1].lower()
        self.mos = self.model in MOS_MODELS
        if self.mos and len(self.nodes) != 4:
            raise MergeError(f"a MOS device needs four nodes: {line}")
        try:
            self.values = {key: number(self.parameters[key]) for key in PER_UNIT & set(self.parameters)}
            self.count = int(round(self.values.get("m", 1.0)))
        except NetlistError as error:
            raise MergeError(f"{error}: {line}") from None
        if self.count < 1:
            raise MergeError(f"m below 1: {line}")

    def key(self):
        """What a finger must share to merge: the drain and source as a pair on a MOS device."""
        fixed = tuple(sorted((key, value) for key, value in self.parameters.items() if key not in PER_UNIT))
        if self.mos:
            drain, gate, source, bulk = self.nodes
            return (self.model, frozenset((drain, source)), gate, bulk, fixed)
        return (self.model, tuple(self.nodes), fixed)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def cell_name(text):
    """The name of the extracted netlist's one subcircuit."""
    cells = [line.split()[1] for line in logical_lines(text) if line.lower().startswith(".subckt ")]
    if len(cells) != 1:
        raise MergeError(f"expected one subcircuit in the extracted netlist, found {len(cells)}")
    return cells[0]


def check_element(line):
    """A capacitor or resistor line: name, two nodes and a value."""
    words = line.split()
    if len(words) != 4:
        raise MergeError(f"expected name, two nodes and a value: {line}")
    try:
        number(words[3])
    except NetlistError:
        raise MergeError(f"bad value: {line}") from None


def merged_line(group):
    """One instance of m copies for identical passives."""
    first = group[0]
    count = sum(device.count for device in group)
    words = [first.name] + first.nodes + [first.model]
    words += [f"{key}={value}" for key, value in first.parameters.items() if key != "m"]
    words.append(f"m={count}")
    return " ".join(words)


def unit_line(group, device):
    """The fingers of one schematic device as the units that the PCells drew.

    The kit's cards carry terms per finger count, so a unit keeps the
    schematic's w and ng, and m counts the units. Each unit carries its
    share of Magic's junction areas and perimeters, on the schematic's drain
    and source. Magic writes pre_layout=0, under which the kit removes the
    gate overlap and the outer fringe for an extractor that gives them back.
    Magic's capacitance-only rules leave transistor regions out, so the
    merge writes pre_layout=1, which counts the little that Magic does give
    back twice, on the safe side.
    """
    drain, gate, source, bulk = device.nodes
    try:
        fingers = number(device.parameters.get("ng", "1"))
        width = number(device.parameters["w"])
        units = number(device.parameters.get("m", "1"))
    except (KeyError, NetlistError) as error:
        raise MergeError(f"{device.name}: no size to compare ({error})") from None
    drawn = sum(finger.count for finger in group)
    finger_width = number(group[0].parameters["w"])
    if drawn != round(fingers * units) or abs(finger_width * fingers - width) > 1e-3 * width:
        raise MergeError(f"{device.name}: drawn {drawn} fingers of {finger_width * 1e6:.4g} um, "
                         f"schematic {units:g} units of {fingers:g} fingers of {width * 1e6:.4g} um")

    totals = {key: 0.0 for key in PER_UNIT - {"m"}}
    for finger in group:
        swapped = finger.nodes[0].lower() != drain.lower()
        for key in totals:
            value = finger.values.get(key, 0.0)
            if swapped:
                key = JUNCTIONS.get(key) or {side: own for own, side in JUNCTIONS.items()}[key]
            totals[key] += value * finger.count
    words = [device.name, drain, gate, source, bulk, group[0].model,
             f"w={device.parameters['w']}", f"l={device.parameters['l']}", f"ng={fingers:g}"]
    words += [f"{key}={totals[key] / units:.6g}" for key in ("ad", "pd", "as", "ps")]
    words += ["pre_layout=1", f"m={units:g}"]
    return " ".join(words)


def schematic_devices(groups, text, schematic):
    """Each extracted MOS group's schematic device, matched by model and nets.

    Probes such as the well-current list name the schematic's devices, so
    every MOS device of the schematic must match one group of the same total
    width and length, and every group one device.
    """
    try:
        devices = [device for device in instances_of(schematic, cell_name(text).lower()) if device.model in MOS_MODELS]
    except NetlistError as error:
        raise MergeError(f"schematic: {error}") from None

    def nets(model, drain, gate, source, bulk):
        return (model, frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower())

    names = {}
    for device in devices:
        if len(device.nodes) != 4:
            raise MergeError(f"{device.name}: a MOS device needs four nodes")
        matches = [key for key in groups if groups[key][0].mos and nets(key[0], *groups[key][0].nodes)
                   == nets(device.model, *device.nodes)]
        if len(matches) != 1:
            raise MergeError(f"{device.name}: {len(matches)} extracted groups on its nets")
        if matches[0] in names:
            raise MergeError(f"{names[matches[0]]} and {device.name} share their nets")
        group = groups[matches[0]]
        try:
            width = number(device.parameters["w"]) * number(device.parameters.get("m", "1"))
            length = number(device.parameters["l"])
            drawn = sum(number(finger.parameters["w"]) * finger.count for finger in group)
            drawn_length = number(group[0].parameters["l"])
        except (KeyError, NetlistError) as error:
            raise MergeError(f"{device.name}: no size to compare ({error})") from None
        if abs(drawn - width) > 1e-3 * width or abs(drawn_length - length) > 1e-3 * length:
            raise MergeError(f"{device.name}: drawn {drawn * 1e6:.4g} um by {drawn_length * 1e6:.4g} um, "
                             f"schematic {width * 1e6:.4g} um by {length * 1e6:.4g} um")
        names[matches[0]] = device
    unmatched = [group[0].name for key, group in groups.items() if group[0].mos and key not in names]
    if unmatched:
        raise MergeError(f"no schematic device on the nets of {', '.join(unmatched)}")
    taken = {group[0].name.lower() for key, group in groups.items() if key not in names}
    clashes = sorted(device.name for device in names.values() if device.name.lower() in taken)
    if clashes:
        raise MergeError(f"extracted names {', '.join(clashes)} are schematic names too")
    return names


def merge(text, schematic, wells=()):
    """The netlist with every MOS device as its drawn units and identical passives as one instance.

    Each well of wells, (net, area in um2, perimeter in um), gets its
    junction to the substrate, which is the subcircuit's last port.
    """
    out, groups, order = [], {}, []
    ports = None
    for line in logical_lines(text):
        head = line.split()[0].lower() if line.strip() else ""
        if head.startswith("x"):
            device = Device(line)
            key = device.key()
            if key not in groups:
                groups[key] = []
                out.append(key)
                order.append(key)
            groups[key].append(device)
        elif head.startswith(("c", "r")):
            check_element(line)
            out.append(line)
        elif head == ".ends":
            if ports is None:
                raise MergeError(".ends without .subckt")
            out += junction_lines(wells, ports[-1])
            out.append(line)
        elif head == ".subckt":
            ports = line.split()[2:]
            if not ports:
                raise MergeError(f"a subcircuit without ports: {line}")
            out.append(line)
        elif not head or head.startswith(("*", ".end")):
            out.append(line)
        else:
            raise MergeError(f"unexpected line: {line}")
    if wells and ports is None:
        raise MergeError("no subcircuit to hold the wells")
    devices = schematic_devices(groups, text, schematic)
    lines = []
    for entry in out:
        if not isinstance(entry, tuple):
            lines.append(entry)
        elif groups[entry][0].mos:
            lines.append(unit_line(groups[entry], devices[entry]))
        else:
            lines.append(merged_line(groups[entry]))
    units = sum(round(number(device.parameters.get("m", "1"))) for device in devices.values())
    passives = sum(1 for key in order if not groups[key][0].mos)
    return "\n".join(lines) + "\n", sum(len(groups[key]) for key in order), len(order), units + passives


def main(arguments):
    if len(arguments) != 5:
        print("usage: python3 -m measure.merge EXTRACTED SCHEMATIC LAYOUT MERGED", file=sys.stderr)
        return 2
    try:
        with open(arguments[1]) as handle:
            text = handle.read()
        with open(arguments[2]) as handle:
            schematic = handle.read()
        wells = wells_of(arguments[3], cell_name(text))
        merged, before, groups, units = merge(text, schematic, wells)
    except OSError as error:
        print(error, file=sys.stderr)
        return 1
    except (MergeError, WellError) as error:
        print(f"{arguments[1]}: {error}", file=sys.stderr)
        return 1
    with open(arguments[4], "w") as handle:
        handle.write(f"* {before} devices merged into {groups} instances of {units} units and "
                     f"{len(wells)} well junctions by python3 -m measure.merge\n")
        handle.write(merged)
    print(f"{arguments[4]}: {before} devices merged into {groups} instances of {units} units, "
          f"{len(wells)} well junctions")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
