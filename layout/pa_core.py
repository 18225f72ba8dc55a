# ----------------------------------------------------------------------------
# pa_core.py  layout of one stack half, sized from its schematic
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

# the kit's PCells run in plain Python once their folders are on the path
ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(ROOT), str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

from measure.netlist import instances_of, number  # noqa: E402

SCHEMATIC = ROOT / "cells" / "pa_core.spice"
CELL = "pa_core"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}

# cut: size, space, space inside arrays over 3 by 3, enclosure by either metal
CUTS = {
    "Cont": (0.16, 0.18, 0.20, 0.07),
    "Via1": (0.19, 0.22, 0.29, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]

# ============================================================================
# Floorplan
# ============================================================================

UNIT_GAP = 0.4          # active to active between units of a row
ROW_GAP_N = 3.0         # gate line of one NMOS row to the tap of the next
WELL_GAP = 2.0          # NWell to NWell of another net, over NW.b1
SPINE_SPACE = 1.0
SPINE_WIDTH = {"gnd": 4.0, "na": 3.0, "nb": 3.0, "d": 4.0, "mid": 3.0}
BUS_HEIGHT = 2.4
BUS_PITCH = 3.4

# Buses upwards from the transistors. g3 lies between d and pk, where its coupling helps g3 follow the
# drain at a burst start, and away from gnd, whose coupling holds g3 back.
BUS_ORDER = ("gnd", "g2", "na", "t", "mid", "d", "g3", "pk")

MIM_GAP = 1.4           # least MIM to MIM inside a group
TOP_PLATE_SPACE = 1.64  # TM1.b between the top plates of a group
PASSIVE_GAP = 3.0
RESISTOR_PITCH = 4.5
FOLD_PITCH = 2.5        # segment to segment inside one folded resistor
TAB = 3.0               # width of a plate's tab down to the channel

# C1's bottom plate is g3, and a Metal4 shield on pk under it turns its substrate capacitance into
# capacitance across C1. The shield is strips that drop straight onto the pk bus, the top one, each
# narrow enough to need no slits (Slt.c).
SHIELDED = "xc1"
SHIELD_MARGIN = 0.5
SHIELD_STRIP = 29.0
SHIELD_GAP = 1.0

# MOS groups and their units per row
STACK_DEVICES = ("xm1", "xm2", "xm3")
DETECTOR_DEVICES = ("xd1", "xd2")
WELL_SWITCHES = ("xw1a", "xw1b", "xw2a", "xw2b")
UNITS_PER_ROW = {"xm1": 64, "xm2": 27, "xm3": 27, "xd1": 60, "xd2": 60,
                 "xw1a": 8, "xw1b": 8, "xw2a": 8, "xw2b": 8}

# The high band of a row lies next to its gate line. M1's and M2's drains take the low band, which keeps
# nb off g2. M3's drain takes the high band, because its coupling to g3 lifts g3 with the drain in the
# first cycles of a burst, where M3 is most stressed at ff_cold.
STACK_SOURCE_BAND = {"xm1": "high", "xm2": "high", "xm3": "low"}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.pcells = {}

    def layer(self, name, datatype=None):
        layer_number, kind = LAYERS[name]
        return self.layout.layer(layer_number, kind if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layer(metal, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cuts(self, name, x1, y1, x2, y2, margin_x=None, margin_y=None):
        """The largest array of cuts that fits the box less the enclosure, centred in it."""
        size, space, array_space, enclosure = CUTS[name]
        margin_x = enclosure if margin_x is None else margin_x
        margin_y = enclosure if margin_y is None else margin_y
        width, height = x2 - x1 - 2 * margin_x, y2 - y1 - 2 * margin_y
        columns = int((width + space) / (size + space) + 1e-9)
        rows = int((height + space) / (size + space) + 1e-9)
        if columns > 3 and rows > 3:
            space = array_space
            columns = int((width + space) / (size + space) + 1e-9)
            rows = int((height + space) / (size + space) + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} fits in {x2 - x1:.3f} by {y2 - y1:.3f} um")
        left = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(name, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal boxes and cut arrays from metal bottom up to metal top over one box."""
        first, last = STACK.index(bottom), STACK.index(top)
        for index in range(first, last + 1):
            name = STACK[index]
            if name in CUTS:
                self.cuts(name, x1, y1, x2, y2)
            else:
                self.box(name, x1, y1, x2, y2)


def shapes_of(cell, drawing, name):
    region = db.Region(cell.begin_shapes_rec(drawing.layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


# ============================================================================
# MOS rows
# ============================================================================

class Row:
    """One row of units with its tap below and its joined gates above.

    The lines are the Metal2 strips that leave the row for the spines, as
    (net, bottom, top). The outer source or drain strips land on the band
    that outer_band names, the inner ones on the other.
    """

    def __init__(self, drawing, unit, count, x0, y0, nets, pmos, outer_band):
        self.lines = []
        active = shapes_of(unit, drawing, "Activ")[0]
        strips = [box.center().x for box in shapes_of(unit, drawing, "Metal1")]
        poly = shapes_of(unit, drawing, "GatPoly")
        finger = active.height()
        pitch = active.width() + UNIT_GAP
        self.left, self.right = x0, x0 + (count - 1) * pitch + active.width()

        tap_bottom, tap_top = (0.7, 1.7) if pmos else (0.0, 0.7)
        bottom = 2.5 if pmos else 1.3
        top = bottom + finger

        # tap
        tap = drawing.pcell("ntap1" if pmos else "ptap1", w=f"{self.right - self.left:.3f}u",
                            l=f"{tap_top - tap_bottom:.3f}u")
        drawing.place(tap, self.left, y0 + tap_bottom)
        drawing.cuts("Via1", self.left + 0.3, y0 + tap_bottom + 0.1, self.right - 0.3, y0 + tap_top - 0.1)
        self.line(drawing, nets["tap"], y0 + tap_bottom + 0.05, y0 + tap_top - 0.05)

        # units and their source and drain vias
        low = (y0 + bottom + 0.2, y0 + bottom + finger / 2 - 0.2)
        high = (y0 + bottom + finger / 2 + 0.2, y0 + top - 0.2)
        outer, inner = (high, low) if outer_band == "high" else (low, high)
        for index in range(count):
            x = x0 + index * pitch
            drawing.place(unit, x - active.left, y0 + bottom - active.bottom)
            for position, strip in enumerate(strips):
                band = outer if position % 2 == 0 else inner
                centre = x - active.left + strip
                drawing.box("Metal1", centre - 0.145, band[0], centre + 0.145, band[1])
                drawing.cuts("Via1", centre - 0.145, band[0], centre + 0.145, band[1])
        for net, band in sorted([(nets["outer"], outer), (nets["inner"], inner)], key=lambda pair: pair[1]):
            self.line(drawing, net, *band)

        # gate bar
        first = x0 - active.left + poly[0].left
        last = x0 + (count - 1) * pitch - active.left + poly[-1].right
        drawing.box("GatPoly", first, y0 + top + 0.10, last, y0 + top + 0.52)
        drawing.cuts("Cont", first, y0 + top + 0.22, last, y0 + top + 0.52)
        drawing.box("Metal1", first, y0 + top + 0.22, last, y0 + top + 0.52)
        drawing.cuts("Via1", first, y0 + top + 0.22, last, y0 + top + 0.52, margin_y=0.01)
        self.line(drawing, nets["gate"], y0 + top + 0.10, y0 + top + 0.64)

        # one well and one pSD over the row, as the units' own ones lie too close to merge
        if pmos:
            drawing.box("NWell", self.left - 0.7, y0, self.right + 0.7, y0 + top + 0.8)
            drawing.label("NWell", nets["tap"], self.left, y0 + top + 0.4)
            drawing.box("pSD", self.left - 0.18, y0 + bottom - 0.4, self.right + 0.18, y0 + top + 0.4)
            self.height = top + 0.8 + WELL_GAP
        else:
            self.height = top + 0.64 + ROW_GAP_N

    def line(self, drawing, net, bottom, top):
        drawing.box("Metal2", self.left, bottom, self.right, top)
        self.lines.append((net, bottom, top))


def interleaved(first, second):
    """Row owners in the order ABBA ABBA, so that two devices share a centroid."""
    order, pattern = [], [first, second, second, first]
    counts = {first[0]: first[1], second[0]: second[1]}
    index = 0
    while any(counts.values()):
        name = pattern[index % 4][0]
        if counts[name]:
            order.append(name)
            counts[name] -= 1
        index += 1
    return order


def rows_of(device):
    count = int(number(device.parameters.get("m", "1")))
    rows = math.ceil(count / UNITS_PER_ROW[device.name])
    per_row = math.ceil(count / rows)
    return [min(per_row, count - row * per_row) for row in range(rows)]


def mos_unit(drawing, device):
    kind = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device.model]
    return drawing.pcell(kind, w=device.parameters["w"], l=device.parameters["l"],
                         ng=device.parameters.get("ng", "1"))


def mos_nets(device):
    # Sources take the outer strips, as the kit's models assume when they compute junction areas from ng.
    drain, gate, source, bulk = device.nodes
    return {"tap": bulk, "gate": gate, "outer": source, "inner": drain}


def draw_rows(drawing, devices, order, x0, y0, pmos, outer_band):
    """Rows of the devices in the given order, upwards from y0, sources on the outer strips.

    outer_band names, for each device, the band of its sources.
    """
    left = {name: rows_of(devices[name]) for name in set(order)}
    rows, y = [], y0
    for name in order:
        count = left[name].pop(0)
        row = Row(drawing, mos_unit(drawing, devices[name]), count, x0, y,
                  mos_nets(devices[name]), pmos, outer_band[name])
        rows.append(row)
        y += row.height
    return rows


def thick_oxide(drawing, rows):
    drawing.box("ThickGateOx", min(row.left for row in rows) - 1.0, rows[0].lines[0][1] - 1.0,
                max(row.right for row in rows) + 1.0, rows[-1].lines[-1][2] + 1.0)


# ============================================================================
# Passives
# ============================================================================

def mim_group(drawing, device, x0, y0):
    """The MIM units of one device in a square grid, plates joined; returns its plate box and tabs."""
    width, length = number(device.parameters["w"]) * 1e6, number(device.parameters["l"]) * 1e6
    count = int(number(device.parameters.get("m", "1")))
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    unit = drawing.pcell("cmim", w=device.parameters["w"], l=device.parameters["l"])

    # The PCell's top plate comes closer to the MIM's edge on some sizes, so the gap follows it.
    plate = shapes_of(unit, drawing, "TopMetal1")[0]
    inset = min(plate.left, plate.bottom, width - plate.right, length - plate.top)
    gap = max(MIM_GAP, math.ceil((TOP_PLATE_SPACE - 2 * inset) / GRID - 1e-6) * GRID)

    for index in range(count):
        row, column = divmod(index, columns)
        x, y = x0 + 0.6 + column * (width + gap), y0 + 0.6 + row * (length + gap)
        drawing.place(unit, x, y)

        # top plates joined across the gaps
        bridge_x, bridge_y = min(4.0, width / 2), min(4.0, length / 2)
        if column + 1 < columns and index + 1 < count:
            middle = y + length / 2
            drawing.box("TopMetal1", x + width - 1.0, middle - bridge_y / 2, x + width + gap + 1.0, middle + bridge_y / 2)
        if index + columns < count:
            middle = x + width / 2
            drawing.box("TopMetal1", middle - bridge_x / 2, y + length - 1.0, middle + bridge_x / 2, y + length + gap + 1.0)
    right = x0 + 1.2 + columns * width + (columns - 1) * gap
    top = y0 + 1.2 + rows * length + (rows - 1) * gap
    drawing.box("Metal5", x0, y0, right, top)
    return (right, top), [(device.nodes[0], "TopMetal1", x0 + 1.4, x0 + 1.4 + TAB, y0 + 1.5),
                          (device.nodes[1], "Metal5", right - 1.0 - TAB, right - 1.0, y0 + 0.5)]


def resistor(drawing, device, x0, y0, height):
    """One rppd upright, folded into equal segments no taller than height; returns its drops and width.

    A drop is (net, metal, left, right, top). The segments are joined in
    Metal1 at alternate ends, and LVS adds them up in series.
    """
    length = number(device.parameters["l"]) * 1e6
    segments = math.ceil(length / height - 1e-9)
    segment = length / segments
    unit = drawing.pcell("rppd", w=device.parameters["w"], l=f"{segment:.4f}u",
                         b=device.parameters.get("b", "0"))
    ends = [y0 - 0.28, y0 + segment + 0.28]
    for index in range(segments):
        x = x0 + index * FOLD_PITCH
        drawing.place(unit, x, y0)
        if index + 1 < segments:
            middle = ends[1 - index % 2]
            drawing.box("Metal1", x + 0.02, middle - 0.15, x + FOLD_PITCH + 0.98, middle + 0.15)

    # first end at the bottom of the first segment, last end where the last segment leaves it
    last = x0 + (segments - 1) * FOLD_PITCH
    drops = []
    for net, x, middle in zip(device.nodes[:2], (x0, last), (ends[0], ends[segments % 2])):
        jog = 2.5 if middle == ends[1] else 0.0
        drawing.cuts("Via1", x + 0.02, middle - 0.15, x + 0.98, middle + 0.15, margin_y=0.055)
        drawing.box("Metal1", x + 0.02, middle - 0.15, x + 0.98, middle + 0.15)
        drawing.stack("Metal2", "Metal5", x - 0.3, middle - 0.5, x + 1.3, middle + 0.5)
        if jog:
            drawing.box("Metal5", x - 0.3, middle - 0.5, x + jog + 0.9, middle + 0.5)
        drops.append((net, "Metal5", x + jog - 0.1, x + jog + 0.9, middle + 0.5))
    return drops, (segments - 1) * FOLD_PITCH + RESISTOR_PITCH


# ============================================================================
# Cell
# ============================================================================

def draw(schematic=SCHEMATIC):
    devices = {device.name: device for device in instances_of(schematic.read_text(), CELL)}
    passive_names = {name for name, device in devices.items() if device.model in ("cap_cmim", "rppd")}
    drawn = set(STACK_DEVICES + DETECTOR_DEVICES + WELL_SWITCHES) | passive_names
    if set(devices) - drawn:
        raise SystemExit(f"{schematic}: no place for {', '.join(sorted(set(devices) - drawn))}")
    drawing = Drawing()

    # stack: M1 rows, then M2 and M3 interleaved under one thick oxide
    stack_lv = draw_rows(drawing, devices, ["xm1"] * len(rows_of(devices["xm1"])), 0.0, 0.0, False, STACK_SOURCE_BAND)
    hv_bottom = sum(row.height for row in stack_lv) + 2.0
    order = interleaved(("xm2", len(rows_of(devices["xm2"]))), ("xm3", len(rows_of(devices["xm3"]))))
    stack_hv = draw_rows(drawing, devices, order, 0.0, hv_bottom, False, STACK_SOURCE_BAND)
    thick_oxide(drawing, stack_hv)
    stack = stack_lv + stack_hv

    # spines between the stack and the detector, one per net, the shared ones in the middle
    stack_nets, detector_nets = [], []
    for row in stack:
        stack_nets += [net for net, _, _ in row.lines if net not in stack_nets]
    for name in DETECTOR_DEVICES + WELL_SWITCHES:
        detector_nets += [net for net in mos_nets(devices[name]).values() if net not in detector_nets]
    shared = [net for net in stack_nets if net in detector_nets]
    nets = ([net for net in stack_nets if net not in shared] + shared
            + [net for net in detector_nets if net not in shared])
    spines, x = {}, max(row.right for row in stack) + 2.0
    for net in nets:
        width = SPINE_WIDTH.get(net, 1.5)
        spines[net] = (x, x + width)
        x += width + SPINE_SPACE

    # detector: D1 and D2 rows interleaved and their well switches above them, each row in its own well,
    # each source on the band away from its gate
    order = interleaved(("xd1", len(rows_of(devices["xd1"]))), ("xd2", len(rows_of(devices["xd2"]))))
    order += [name for name in WELL_SWITCHES for _ in rows_of(devices[name])]
    detector = draw_rows(drawing, devices, order, x + 1.0, 0.0, True, {name: "low" for name in order})
    thick_oxide(drawing, detector)

    # lines out to their spines; lines of a net that overlap or nearly touch on its spine are joined
    # there and share one via array
    landings = {net: [] for net in spines}
    for row in stack:
        for net, bottom, top in row.lines:
            drawing.box("Metal2", row.right, bottom, spines[net][1], top)
            landings[net].append((bottom, top))
    for row in detector:
        for net, bottom, top in row.lines:
            drawing.box("Metal2", spines[net][0], bottom, row.left, top)
            landings[net].append((bottom, top))
    for net, spans in landings.items():
        merged = []
        for bottom, top in sorted(spans):
            if merged and bottom <= merged[-1][1] + 0.3:
                merged[-1][1] = max(merged[-1][1], top)
            else:
                merged.append([bottom, top])
        for bottom, top in merged:
            drawing.box("Metal2", spines[net][0], bottom, spines[net][1], top)
            drawing.cuts("Via2", spines[net][0], bottom, spines[net][1], top)

    # channel of buses above the transistors, one per net of the passives
    passives = [device for device in devices.values() if device.model in ("cap_cmim", "rppd")]
    bus_nets = {net for device in passives for net in device.nodes[:2]}
    if bus_nets != set(BUS_ORDER):
        raise SystemExit(f"{schematic}: passive nets {', '.join(sorted(bus_nets ^ set(BUS_ORDER)))} "
                         f"differ from the bus order")
    bus_nets = list(BUS_ORDER)
    channel = max(row.lines[-1][2] for row in stack + detector) + 3.0
    buses = {net: (channel + index * BUS_PITCH, channel + index * BUS_PITCH + BUS_HEIGHT)
             for index, net in enumerate(bus_nets)}
    passive_bottom = channel + len(bus_nets) * BUS_PITCH + 3.0

    # passives in one row above the channel, largest MIM first
    drops, x = [], -1.0
    mims = sorted((device for device in passives if device.model == "cap_cmim"),
                  key=lambda device: -number(device.parameters["w"]) * number(device.parameters["l"])
                  * number(device.parameters.get("m", "1")))
    passive_top = passive_bottom
    for device in mims:
        (right, top), tabs = mim_group(drawing, device, x, passive_bottom)
        drops += tabs
        if device.name == SHIELDED:
            net = tabs[0][0]
            if net != BUS_ORDER[-1]:
                raise SystemExit(f"{schematic}: the shield of {SHIELDED} needs its top plate on the top bus")
            strips = math.ceil((right - x + 2 * SHIELD_MARGIN + SHIELD_GAP) / (SHIELD_STRIP + SHIELD_GAP))
            width = (right - x + 2 * SHIELD_MARGIN - (strips - 1) * SHIELD_GAP) / strips
            for index in range(strips):
                left = x - SHIELD_MARGIN + index * (width + SHIELD_GAP)
                drawing.box("Metal4", left, buses[net][0], left + width, top + SHIELD_MARGIN)
        x = right + PASSIVE_GAP
        passive_top = max(passive_top, top)

    # resistors folded to the height of the tallest MIM group
    for device in passives:
        if device.model == "rppd":
            ends, width = resistor(drawing, device, x + 0.3, passive_bottom + 1.5, passive_top - passive_bottom - 2.5)
            drops += ends
            x += width

    # drops from the passives onto their buses, each bus only as long as its drops and spine need
    reach = {net: [spines[net]] if net in spines else [] for net in buses}
    for net, metal, left, right, top in drops:
        reach[net].append((left, right))
        bottom, bus_top = buses[net]
        drawing.box(metal, left, bottom - (0.4 if metal == "TopMetal1" else 0.0), right, top)
        if metal == "TopMetal1":
            drawing.box("Metal5", left, bottom, right, bus_top)
            drawing.cuts("TopVia1", left, bottom - 0.4, right, bus_top, margin_y=0.42)
        drawing.cuts("Via4", left, bottom, right, bus_top)
    for net, (bottom, top) in buses.items():
        drawing.box("Metal4", min(left for left, _ in reach[net]) - 0.5, bottom,
                    max(right for _, right in reach[net]) + 0.5, top)

    # spines from their lowest line up to their buses
    ends = {}
    for net, (left, right) in spines.items():
        bottom = min(bottom for bottom, _ in landings[net]) - 0.5
        top = buses[net][1] if net in buses else max(top for _, top in landings[net]) + 0.5
        drawing.box("Metal3", left, bottom, right, top)
        if net in buses:
            drawing.cuts("Via3", left, buses[net][0], right, buses[net][1])
        ends[net] = bottom

    # labels of the ports and probed nets
    for net, (left, right) in spines.items():
        drawing.label("Metal3", net, (left + right) / 2, ends[net] + 0.5)
    for net, (bottom, top) in buses.items():
        if net not in spines:
            drawing.label("Metal4", net, min(left for left, _ in reach[net]) + 0.5, (bottom + top) / 2)
    return drawing


def main(arguments):
    target = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "layout" / f"{CELL}.gds"
    drawing = draw()
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target))
    box = drawing.top.dbbox()
    print(f"{target}: {box.width():.1f} by {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
