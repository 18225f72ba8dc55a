# ----------------------------------------------------------------------------
# devices.py  MOS devices of one cell as stand-alone subcircuits
# ----------------------------------------------------------------------------

import sys

from .netlist import MOS_MODELS, NetlistError, logical_lines, print_generated

PORTS = ("d", "g", "s", "b")


def device_lines(text, cell, names):
    """The lines of the named MOS devices of cell, in the order of names."""
    found = {}
    inside = False
    seen_cell = False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
            seen_cell = seen_cell or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside and words[0] in names:
            if words[0] in found:
                raise NetlistError(f"{cell}: {words[0]} is written twice")
            found[words[0]] = words
    if not seen_cell:
        raise NetlistError(f"no subcircuit {cell}")
    lines = []
    for name in names:
        if name not in found:
            raise NetlistError(f"{cell} has no device {name}")
        words = found[name]
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 5 or positional[-1] not in MOS_MODELS:
            raise NetlistError(f"{cell}: {name} is not a four-terminal MOS device of the kit")
        model = positional[-1]
        parameters = [word for word in words[1:] if "=" in word]
        lines.append((name, model, parameters))
    return lines


def wrapped(cell, lines):
    """One subcircuit a device, named CELL_DEVICE, with ports d g s b."""
    out = []
    for name, model, parameters in lines:
        out.append(f".subckt {cell}_{name} {' '.join(PORTS)}")
        out.append(" ".join([name, *PORTS, model, *parameters]))
        out.append(f".ends {cell}_{name}")
        out.append("")
    return out


def main(arguments):
    if len(arguments) < 4:
        print("usage: python3 -m measure.devices FILE CELL DEVICE...", file=sys.stderr)
        return 2
    path, cell, names = arguments[1], arguments[2].lower(), [name.lower() for name in arguments[3:]]
    with open(path) as handle:
        text = handle.read()
    body = wrapped(cell, device_lines(text, cell, names))
    print_generated(f"{cell}_devices.inc", f"generated devices of {cell}",
                    f"python3 -m measure.devices {path} {cell} {' '.join(names)}", body)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
