# ----------------------------------------------------------------------------
# netlist.py  flattened MOS terminals of a SPICE netlist
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass

MOS_MODELS = {
    "sg13_lv_nmos": ("lv", "n"),
    "sg13_lv_pmos": ("lv", "p"),
    "sg13_hv_nmos": ("hv", "n"),
    "sg13_hv_pmos": ("hv", "p"),
}

MODEL_OF = {kind: model for model, kind in MOS_MODELS.items()}

GROUND = {"0", "gnd", "gnd!"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    rating: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def parse(text):
    """Subcircuits as {name: (ports, instances)} and the top level's instances.

    An instance is (name, nodes, model); only x lines are kept, because only
    subcircuit calls can reach a MOS device of the kit.
    """
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0]
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 1:
                raise NetlistError(f"instance without a subcircuit: {line}")
            entry = (head, positional[:-1], positional[-1])
            (current[2] if current is not None else top).append(entry)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


def number(text):
    """A SPICE number with its scale suffix (39.3u, 5k, 2meg) as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def instances_of(text, subcircuit):
    """The x lines of one subcircuit, each with its parameters as written."""
    found = None
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            if current == subcircuit:
                found = []
            continue
        if words[0] == ".ends":
            current = None
            continue
        if current != subcircuit or not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise NetlistError(f"{words[0]}: bad parameter {word}")
                parameters[key] = value
        if len(positional) < 2:
            raise NetlistError(f"{words[0]}: an instance needs nodes and a model")
        found.append(Instance(words[0], positional[:-1], positional[-1], parameters))
    if found is None:
        raise NetlistError(f"no subcircuit {subcircuit}")
    return found


def flatten(subcircuits, instances, prefix="", mapping=None, depth=0):
    """Every MOS device under instances, with flat node names."""
    if depth > 20:
        raise NetlistError("hierarchy deeper than 20 levels")
    mapping = mapping or {}
    devices = []

    def flat(node):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return prefix + node

    for name, nodes, model in instances:
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{prefix}{name}: a MOS device needs four nodes")
            rating, polarity = MOS_MODELS[model]
            devices.append(Device(prefix + name, rating, polarity, *[flat(node) for node in nodes]))
            continue
        if model not in subcircuits:
            continue
        ports, children = subcircuits[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
        inner = {port: flat(node) for port, node in zip(ports, nodes)}
        devices += flatten(subcircuits, children, prefix + name + ".", inner, depth + 1)
    return devices


def devices_of(texts):
    """MOS devices reached from the top level of the joined texts."""
    subcircuits, top = parse("\n".join(texts))
    return flatten(subcircuits, top)


def nodes_of(devices):
    found = set()
    for device in devices:
        found.update((device.drain, device.gate, device.source, device.bulk))
    found.discard("0")
    return sorted(found)


def bulk_current(device):
    """Save name of a kit MOS device's bulk terminal current.

    The kit's subcircuit holds one PSP instance named N plus the model name.
    """
    model = MODEL_OF[(device.rating, device.polarity)]
    return f"@n.{device.name}.n{model}[ibe]"


def free_wells(devices):
    """PMOS devices whose well is not on their source, so the circuit can forward-bias it."""
    return [device for device in devices if device.polarity == "p" and device.bulk != device.source]


def instance_devices(texts, instance, model):
    subcircuits, _ = parse("\n".join(texts))
    if model not in subcircuits:
        raise NetlistError(f"no subcircuit {model}")
    ports, _ = subcircuits[model]
    nodes = ["0" if port == "gnd" else port for port in ports]
    devices = flatten(subcircuits, [(instance, nodes, model)])
    if not devices:
        raise NetlistError(f"{model} holds no MOS device")
    return devices


def save_card(texts, instance, model):
    """.save lines for every MOS node of one instance of model."""
    names = nodes_of(instance_devices(texts, instance, model))
    lines = []
    for start in range(0, len(names), 6):
        lines.append(".save " + " ".join(f"v({name})" for name in names[start:start + 6]))
    return lines


def well_card(texts, instance, model):
    """.save lines for the bulk current of every free PMOS well of one instance of model."""
    wells = free_wells(instance_devices(texts, instance, model))
    if not wells:
        raise NetlistError(f"{model} holds no PMOS with a free well")
    return [".save " + bulk_current(device) for device in wells]


def main(arguments):
    arguments = list(arguments)
    wells = "--wells" in arguments
    if wells:
        arguments.remove("--wells")
    if len(arguments) < 4:
        print("usage: python3 -m measure.netlist [--wells] INSTANCE MODEL FILE...", file=sys.stderr)
        return 2
    instance, model, files = arguments[1], arguments[2], arguments[3:]
    texts = []
    for path in files:
        with open(path) as handle:
            texts.append(handle.read())
    if wells:
        name, description, option, lines = "wells", "well-current list", "--wells ", well_card(texts, instance, model)
    else:
        name, description, option, lines = "nodes", "MOS node list", "", save_card(texts, instance, model)
    print_generated(f"{model}_{name}.inc", f"generated {description} of the {model} instance",
                    f"python3 -m measure.netlist {option}{instance} {model} ...", lines)
    return 0


def print_generated(filename, description, command, lines):
    """A generated include file: its banner, the command that wrote it, and its lines."""
    print("* " + "-" * 76)
    print(f"* {filename}  {description}")
    print("* " + "-" * 76)
    print(f"* Written by {command} (make nodes).")
    print()
    for line in lines:
        print(line)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
