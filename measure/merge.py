# ----------------------------------------------------------------------------
# merge.py  identical extracted fingers merged into m copies
# ----------------------------------------------------------------------------

import sys

from measure.netlist import NetlistError, number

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
    """One instance of m units; a unit carries the mean junction area of its fingers on each side."""
    first = group[0]
    count = sum(device.count for device in group)
    words = [first.name] + first.nodes + [first.model]
    totals = {}
    for device in group:
        swapped = first.mos and device.nodes[0] != first.nodes[0]
        for key, value in device.values.items():
            if key == "m":
                continue
            if swapped:
                key = JUNCTIONS.get(key) or {side: drain for drain, side in JUNCTIONS.items()}[key]
            totals[key] = totals.get(key, 0.0) + value * device.count
    for key, value in first.parameters.items():
        if key == "m":
            continue
        words.append(f"{key}={totals[key] / count:.6g}" if key in totals else f"{key}={value}")
    words.append(f"m={count}")
    return " ".join(words)


def merge(text):
    """The netlist with identical devices as one instance each, every other line as written."""
    out, groups, order = [], {}, []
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
        elif not head or head.startswith(("*", ".subckt", ".ends", ".end")):
            out.append(line)
        else:
            raise MergeError(f"unexpected line: {line}")
    lines = [merged_line(groups[entry]) if isinstance(entry, tuple) else entry for entry in out]
    return "\n".join(lines) + "\n", sum(len(groups[key]) for key in order), len(order)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m measure.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    with open(arguments[1]) as handle:
        text = handle.read()
    try:
        merged, before, after = merge(text)
    except MergeError as error:
        print(f"{arguments[1]}: {error}", file=sys.stderr)
        return 1
    with open(arguments[2], "w") as handle:
        handle.write(f"* {before} devices merged into {after} instances by python3 -m measure.merge\n")
        handle.write(merged)
    print(f"{arguments[2]}: {before} devices merged into {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
