# ----------------------------------------------------------------------------
# pa_core.py  layout of one stack half, sized from its schematic
# ----------------------------------------------------------------------------

import json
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
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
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
    "TopVia2": (0.9, 1.06, 1.06, 0.5),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]

# ============================================================================
# Floorplan
# ============================================================================

UNIT_GAP = 0.4          # active to active between units of a row
# M1's units are spread to the pitch of M2's and M3's, so that every main row draws the same current per um
# of its length and one pattern of straps serves them all
UNIT_GAP_OF = {"xm1": 2.78}
# Source and drain bands of a row are split by this gap: the sidewall coupling of the two Metal2 lines is
# the part of na to nb (M2 rows), d to nb (M3 rows) and d to mid (D1 rows) that the drawing sets, and of
# na to gnd (M1 rows), which adds to na's switched capacitance.
BAND_GAP = 2.0
BAND_GAP_OF = {"xm1": 1.0, "xm3": 1.0}
# Drains have two strips to the sources' three (M2, M3) or one to two (M1), so M1's and M3's bands are split
# unequally: the low band's height in um, the high band taking the rest
LOW_BAND_OF = {"xm1": 2.05, "xm3": 1.55}
ROW_GAP_N = 3.0         # gate line of one NMOS row to the tap or gate line of the next
TAP_GAP = 1.0           # tap to tap of two NMOS rows that face each other
WELL_GAP = 2.0          # NWell to NWell of another net, over NW.b1
SPINE_SPACE = 1.0
# The main current of d, na and gnd runs in the straps over the stack; their spines carry only the detector's,
# the bleed's and the passives' currents. nb has no spine: the straps join its rows, and its port is on them.
SPINE_WIDTH = {"mid": 3.0}
NO_SPINE = ("nb",)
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
UNITS_PER_ROW = {"xm1": 25, "xm2": 27, "xm3": 27, "xd1": 60, "xd2": 60,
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
        # main-net geometry for the current rating: bands (row lines), columns (straps), stacks, headers,
        # links (local sheets)
        self.bands, self.columns, self.stacks, self.headers, self.links = [], [], [], [], []
        self.detector = []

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

    def place(self, cell, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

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
    """One row of units with its tap below and its joined gates above, or the other way up if flipped.

    The lines are the Metal2 strips that leave the row for the spines, as
    (net, bottom, top). The outer source or drain strips land on the band
    that outer_band names, the inner ones on the other. The low band lies
    next to the tap and the high band next to the gate line either way up.
    """

    def __init__(self, drawing, unit, count, x0, y0, nets, pmos, outer_band, unit_gap=UNIT_GAP, band_gap=0.4,
                 device=None, flipped=False, low_band=None, labelled=True):
        if flipped and pmos:
            raise ValueError("only NMOS rows are drawn flipped")
        self.lines = []
        self.count = count
        self.device = device
        self.nets = nets
        self.y0 = y0
        self.flipped = flipped
        active = shapes_of(unit, drawing, "Activ")[0]
        strips = [box.center().x for box in shapes_of(unit, drawing, "Metal1")]
        poly = shapes_of(unit, drawing, "GatPoly")
        finger = active.height()
        pitch = active.width() + unit_gap
        self.left, self.right = x0, x0 + (count - 1) * pitch + active.width()

        tap_bottom, tap_top = (0.7, 1.7) if pmos else (0.0, 0.7)
        bottom = 2.5 if pmos else 1.3
        top = bottom + finger
        self.extent = top + (0.8 if pmos else 0.64)

        def span(low, high):
            if not flipped:
                return y0 + low, y0 + high
            return y0 + self.extent - high, y0 + self.extent - low

        # tap
        tap = drawing.pcell("ntap1" if pmos else "ptap1", w=f"{self.right - self.left:.3f}u",
                            l=f"{tap_top - tap_bottom:.3f}u")
        self.tap = span(tap_bottom, tap_top)
        drawing.place(tap, self.left, self.tap[0])
        drawing.cuts("Via1", self.left + 0.3, self.tap[0] + 0.1, self.right - 0.3, self.tap[1] - 0.1)
        self.line(drawing, nets["tap"], *span(tap_bottom + 0.05, tap_top - 0.05))

        # units and their source and drain vias
        low_top = bottom + finger / 2 - band_gap / 2 if low_band is None else bottom + 0.2 + low_band
        low = span(bottom + 0.2, low_top)
        high = span(low_top + band_gap, top - 0.2)
        outer, inner = (high, low) if outer_band == "high" else (low, high)
        self.bands = {"outer": (nets["outer"], *outer), "inner": (nets["inner"], *inner)}
        active_bottom = span(bottom, top)[0]
        for index in range(count):
            x = x0 + index * pitch
            if flipped:
                drawing.place(unit, x - active.left, active_bottom + active.top, mirror=True)
            else:
                drawing.place(unit, x - active.left, active_bottom - active.bottom)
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
        bar, contact = span(top + 0.10, top + 0.52), span(top + 0.22, top + 0.52)
        drawing.box("GatPoly", first, bar[0], last, bar[1])
        drawing.cuts("Cont", first, contact[0], last, contact[1])
        drawing.box("Metal1", first, contact[0], last, contact[1])
        drawing.cuts("Via1", first, contact[0], last, contact[1], margin_y=0.01)
        self.line(drawing, nets["gate"], *span(top + 0.10, top + 0.64))

        # one well and one pSD over the row, as the units' own ones lie too close to merge
        if pmos:
            drawing.box("NWell", self.left - 0.7, y0, self.right + 0.7, y0 + top + 0.8)
            if labelled:
                drawing.label("NWell", nets["tap"], self.left - 0.35, y0 + 0.35)
            self.well = (self.left - 0.7, y0, self.right + 0.7, y0 + top + 0.8)
            drawing.box("pSD", self.left - 0.18, y0 + bottom - 0.4, self.right + 0.18, y0 + top + 0.4)
        self.lines.sort(key=lambda line: line[1])
        self.bottom = min(bottom for _, bottom, _ in self.lines)
        self.top = max(top for _, _, top in self.lines)

    def line(self, drawing, net, bottom, top):
        drawing.box("Metal2", self.left, bottom, self.right, top)
        self.lines.append((net, bottom, top))


def interleaved(first, second):
    """Row owners in the order ABAB, as long as both devices have rows left."""
    order, counts = [], {first[0]: first[1], second[0]: second[1]}
    while any(counts.values()):
        for name in counts:
            if counts[name]:
                order.append(name)
                counts[name] -= 1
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


def draw_rows(drawing, devices, order, x0, y0, pmos, outer_band, flipped=()):
    """Rows of the devices in the given order, upwards from y0, sources on the outer strips.

    outer_band names, for each device, the band of its sources; the rows of the devices in flipped have
    their tap on top.
    """
    left = {name: rows_of(devices[name]) for name in set(order)}
    bulks = [mos_nets(devices[name])["tap"] for name in order]
    rows, y = [], y0
    for index, name in enumerate(order):
        count = left[name].pop(0)
        row = Row(drawing, mos_unit(drawing, devices[name]), count, x0, y,
                  mos_nets(devices[name]), pmos, outer_band[name], UNIT_GAP_OF.get(name, UNIT_GAP),
                  BAND_GAP_OF.get(name, BAND_GAP), name, name in flipped, LOW_BAND_OF.get(name),
                  index == 0 or bulks[index - 1] != bulks[index])
        rows.append(row)
        if pmos:
            # PMOS rows on one bulk net abut, so that their wells merge into one
            gap = 0.0 if index + 1 < len(order) and bulks[index + 1] == bulks[index] else WELL_GAP
        elif name in flipped and index + 1 < len(order) and order[index + 1] not in flipped:
            gap = TAP_GAP
        else:
            gap = ROW_GAP_N
        y += row.extent + gap
    return rows


def thick_oxide(drawing, rows):
    drawing.box("ThickGateOx", min(row.left for row in rows) - 1.0, min(row.bottom for row in rows) - 1.0,
                max(row.right for row in rows) + 1.0, max(row.top for row in rows) + 1.0)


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
# Main current path: row lines, straps, via stacks and their rating
# ============================================================================

LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# The sat bench's mean stack current at ff_cold and 3.3 V is about 90 mA a half; 95 mA is the design current
# of each main net, and every strap, row line and via array is drawn for it with 20% to spare against the
# kit's DC average rule.
MAIN_NETS = ("d", "nb", "na", "gnd")
MAIN_CURRENT = 95.0     # mA
SPARE = 1.2

# Row lines of d, na and gnd are built up from Metal2 to Metal5 with cuts along their whole length, so
# that a strap meets them with TopVia1 alone. nb joins M2's drains to M3's sources locally: each M2 row is
# drawn with its tap on top, against the tap of the M3 row above it, and one Metal3 sheet spans both rows'
# nb lines over the two taps.
BAND_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
# M2's na lines stop at Metal4 and take Via4 under the straps only, because Metal5 along them adds about
# 4 fF of na to nb
BAND_METALS_OF = {"xm2": ("Metal2", "Metal3", "Metal4")}
LINK_METALS = ("Metal2", "Metal3")
LOCAL_NETS = ("nb",)
FLIPPED = ("xm2",)
TIE_WIDTH = 1.0         # Metal4 tie of the nb sheets, outside the row lines on the stack's left
TIE_SPACE = 0.6

# Straps: vertical columns of Metal5, TopMetal1 and TopMetal2 over the stack, one net each, in this order
# across it. Every na strap has gnd on both sides, so the na to d coupling of the straps is shielded;
# the gnd columns carry M1's source current where they cross its rows and shield elsewhere.
COLUMN_PATTERN = ("gnd", "na", "gnd", "d")
# na and d stay under the 5 um of TopMetal2 that needs 5 um of space over a 50 um run (TM2.bR)
COLUMN_WIDTH = {"gnd": 2.0, "na": 4.9, "d": 4.9}
COLUMN_GAP = 2.0        # TM2.b, over TM1.b
COLUMN_START = -3.0     # left edge of the first column against the stack's left edge
HEADER_SPACE = 2.0      # a column of another net to a header
D_HEADER = 20.0         # the drain leaves as 20 um of TopMetal2 (cells/pa.spice), with TopMetal1 under it
GND_HEADER = 16.0

# p+ guard rings: their active to the rows they enclose (stack) or to the wells (detector)
RING = 0.7
RING_GAP = 1.7
DETECTOR_RING_GAP = 1.5
TIE = 0.5
# a stack's TopVia1 cuts are those of its column within this distance of it and nearer it than any other stack
REACH = 5.0
# Metal5 of a strap stays this far from the row lines and sheets of other nets, because at 0.3 um it adds
# about 11 fF of na to nb
KEEP_OUT = 1.0


def kit_rules(path=LEF):
    """Sheet or cut resistance and DC average current rule of each layer of the kit's technology LEF.

    Routing layers give ohm/sq and mA/um, cut layers ohm and mA a cut.
    """
    rules, layer = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer = words[1]
            rules[layer] = {}
        elif layer is None:
            continue
        elif words[0] == "END" and words[1:] == [layer]:
            layer = None
        elif words[0] == "TYPE":
            rules[layer]["type"] = words[1]
        elif words[:2] == ["RESISTANCE", "RPERSQ"]:
            rules[layer]["sheet"] = float(words[2])
        elif words[0] == "RESISTANCE":
            rules[layer]["cut"] = float(words[1])
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            rules[layer]["dc"] = float(words[2])
    return rules


def add_band(drawing, net, x1, y1, x2, y2, current, side, metals=BAND_METALS):
    """A row line of a main net: the Metal2 already drawn, and the metals above it up to the last of
    metals, with cut arrays along its whole length."""
    for lower, upper in zip(metals, metals[1:]):
        drawing.cuts(STACK[STACK.index(upper) - 1], x1, y1, x2, y2)
        drawing.box(upper, x1, y1, x2, y2)
    drawing.bands.append({"net": net, "box": (x1, y1, x2, y2), "current": current, "side": side,
                          "metals": tuple(metals), "feeds": [], "link": None})
    return drawing.bands[-1]


def add_link(drawing, net, below, above, holes=()):
    """One Metal3 sheet across two row lines of a net, over what lies between them except the holes, the
    spans of x under straps of other nets, where the sheet would couple to them."""
    x1, x2 = max(below["box"][0], above["box"][0]), min(below["box"][2], above["box"][2])
    y1, y2 = below["box"][1], above["box"][3]
    start = x1 - TIE_SPACE - TIE_WIDTH - 0.3
    drawing.box("Metal3", start, y1, x1, y2)
    for low, high in sorted(holes) + [(x2, x2)]:
        if min(low, x2) - start >= 1.0:
            drawing.box("Metal3", start, below["box"][3] - 0.1, min(low, x2), above["box"][1] + 0.1)
        start = max(start, high)
    link = {"net": net, "box": (x1, y1, x2, y2), "bands": (below, above)}
    below["link"] = above["link"] = link
    drawing.links.append(link)
    return link


def add_column(drawing, net, x1, y1, x2, y2, keep_out=()):
    """One strap: TopMetal1 and TopMetal2 over the box with TopVia2 along it, and Metal5 with TopVia1
    under it except over the keep-out spans of y, the row lines and sheets of other nets, which Metal5
    would couple to as the next level up."""
    for name in ("TopMetal1", "TopVia2", "TopMetal2"):
        if name in CUTS:
            drawing.cuts(name, x1, y1, x2, y2)
        else:
            drawing.box(name, x1, y1, x2, y2)
    bottom = y1
    for low, high in sorted(keep_out) + [(y2, y2)]:
        if low - bottom >= 1.3:
            drawing.box("Metal5", x1, bottom, x2, min(low, y2))
            drawing.cuts("TopVia1", x1, bottom, x2, min(low, y2))
        bottom = max(bottom, high)
    drawing.columns.append({"net": net, "box": (x1, y1, x2, y2), "stacks": []})
    return drawing.columns[-1]


def add_stack(drawing, band, column):
    """Where a column crosses a row line of its net: the levels from the line's top metal to Metal5, none
    when the line reaches Metal5."""
    x1, x2 = max(band["box"][0], column["box"][0]), min(band["box"][2], column["box"][2])
    y1, y2 = band["box"][1], band["box"][3]
    levels = STACK[STACK.index(band["metals"][-1]) + 1:STACK.index("Metal5")]
    for name in levels:
        if name in CUTS:
            drawing.cuts(name, x1, y1, x2, y2)
        else:
            drawing.box(name, x1, y1, x2, y2)
    stack = {"net": band["net"], "box": (x1, y1, x2, y2), "band": band, "column": column,
             "levels": [name for name in levels if name in CUTS]}
    band["feeds"].append(stack)
    column["stacks"].append(stack)
    drawing.stacks.append(stack)
    return stack


def add_header(drawing, net, x1, y1, x2, y2, metals, port_x, side):
    for name in metals:
        drawing.box(name, x1, y1, x2, y2)
    if len(metals) > 1:
        # clear of the TopVia2 of the columns that end 1 um into the header on that side
        drawing.cuts("TopVia2", x1, y1 + (1.1 if side == "bottom" else 0.0), x2, y2 - (1.1 if side == "top" else 0.0))
    drawing.headers.append({"net": net, "box": (x1, y1, x2, y2), "metals": tuple(metals), "port": port_x})


def columns_over(left, right):
    """(net, x1, x2) of the straps over a stack from left to right, the pattern repeated while it fits."""
    found, x, index = [], left + COLUMN_START, 0
    while True:
        net = COLUMN_PATTERN[index % len(COLUMN_PATTERN)]
        width = COLUMN_WIDTH[net]
        if x + width > right + 1.0:
            return found
        found.append((net, x, x + width))
        x += width + COLUMN_GAP
        index += 1


def draw_straps(drawing, rows, devices):
    """Row lines, nb sheets, straps, stacks and the d and gnd headers of the stack's main nets."""
    units = {name: sum(row.count for row in rows if row.device == name) for name in STACK_DEVICES}
    for row in rows:
        for net, bottom, top in row.bands.values():
            if net in MAIN_NETS:
                add_band(drawing, net, row.left, bottom, row.right, top,
                         MAIN_CURRENT * row.count / units[row.device], row.device,
                         LINK_METALS if net in LOCAL_NETS else BAND_METALS_OF.get(row.device, BAND_METALS))

    # nb sheets between each flipped row and the row above it, tied on the left in Metal4
    left, right = min(row.left for row in rows), max(row.right for row in rows)
    columns = columns_over(left, right)
    for below, above in zip(rows, rows[1:]):
        if below.flipped and not above.flipped:
            lines = [next(band for band in drawing.bands if band["net"] == net and band["box"][1] == row.bands[key][1])
                     for net in LOCAL_NETS for row, key in ((below, "inner"), (above, "outer"))
                     if row.bands[key][0] == net]
            if len(lines) != 2:
                raise SystemExit(f"rows of {below.device} and {above.device} do not face each other with nb")
            holes = [(x1, x2) for net, x1, x2 in columns if net not in ("gnd", lines[0]["net"])]
            add_link(drawing, lines[0]["net"], *lines, holes)
    if drawing.links:
        x2 = min(link["box"][0] for link in drawing.links) - TIE_SPACE
        y1 = min(link["box"][1] for link in drawing.links)
        y2 = max(link["box"][3] for link in drawing.links)
        drawing.box("Metal4", x2 - TIE_WIDTH, y1, x2, y2)
        for link in drawing.links:
            drawing.cuts("Via3", x2 - TIE_WIDTH, link["box"][1], x2, link["box"][3])
        first = drawing.links[0]
        drawing.label("Metal3", first["net"], x2 - TIE_WIDTH / 2, (first["box"][1] + first["box"][3]) / 2)

    rows_top = max(row.top for row in rows)
    d_bottom = rows_top + HEADER_SPACE + 1.0
    gnd_top = -RING_GAP - RING - 0.3
    header_left = min(left - RING_GAP - RING, min(x1 for _, x1, _ in columns))
    header_right = max(x2 for _, _, x2 in columns)
    for net, x1, x2 in columns:
        bands = [band for band in drawing.bands if band["net"] == net
                 and band["box"][0] < x2 and band["box"][2] > x1]
        bottom = min(band["box"][1] for band in bands) - 1.0 if bands else 0.0
        top = max(band["box"][3] for band in bands) + 1.0 if bands else rows_top
        if net == "gnd":
            bottom, top = gnd_top, d_bottom - HEADER_SPACE
        elif net == "d":
            top = d_bottom + 1.0
        others = [(band["box"][1] - KEEP_OUT, band["box"][3] + KEEP_OUT) for band in drawing.bands if band["net"] != net]
        others += [(link["box"][1] - KEEP_OUT, link["box"][3] + KEEP_OUT) for link in drawing.links if link["net"] != net]
        column = add_column(drawing, net, x1, bottom, x2, top, others)
        for band in bands:
            add_stack(drawing, band, column)
    add_header(drawing, "d", header_left, d_bottom, header_right, d_bottom + D_HEADER, ["TopMetal1", "TopMetal2"],
               header_left, "bottom")
    add_header(drawing, "gnd", header_left, gnd_top - GND_HEADER, header_right, gnd_top,
               ["TopMetal1", "TopMetal2"], header_left, "top")
    drawing.label("TopMetal2", "d", header_left + 1.0, d_bottom + D_HEADER / 2)
    drawing.label("TopMetal2", "gnd", header_left + 1.0, gnd_top - GND_HEADER / 2)
    return d_bottom + D_HEADER


def ptap(drawing, x1, y1, x2, y2):
    drawing.place(drawing.pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)


def guard_ring(drawing, x1, y1, x2, y2):
    """A p+ ring around the box (x1, y1, x2, y2): full bottom and top pieces, sides between them, the
    gaps at the corners bridged in Metal1. Returns the ring's outer box."""
    ptap(drawing, x1 - RING, y1 - RING, x2 + RING, y1)
    ptap(drawing, x1 - RING, y2, x2 + RING, y2 + RING)
    for left in (x1 - RING, x2):
        ptap(drawing, left, y1 + 0.5, left + RING, y2 - 0.5)
        drawing.box("Metal1", left + 0.1, y1 - 0.3, left + RING - 0.1, y1 + 0.8)
        drawing.box("Metal1", left + 0.1, y2 - 0.8, left + RING - 0.1, y2 + 0.3)
    return (x1 - RING, y1 - RING, x2 + RING, y2 + RING)


# ----------------------------------------------------------------------------
# Rating
# ----------------------------------------------------------------------------

def _region(drawing, name, box):
    clip = db.Region(db.DBox(*box).to_itype(drawing.layout.dbu))
    return db.Region(drawing.top.begin_shapes_rec(drawing.layer(name))) & clip


def _cut_centres(drawing, name):
    """The centres of every cut of a layer in the cell."""
    region = db.Region(drawing.top.begin_shapes_rec(drawing.layer(name)))
    return [polygon.bbox().center() for polygon in region.each()]


def _cuts(drawing, cut_centres, name, box):
    """The cuts of a layer, from its centres as _cut_centres read them, whose centres lie in the box."""
    dbu = drawing.layout.dbu
    inside = db.Box(*(round(v / dbu) for v in box))
    return [centre for centre in cut_centres[name] if inside.contains(centre)]


def _width(drawing, name, box, across):
    """Drawn width of a metal inside a box: its area over the box's length (across = 'x' for columns)."""
    x1, y1, x2, y2 = box
    area = _region(drawing, name, box).area() * drawing.layout.dbu ** 2
    return area / ((y2 - y1) if across == "x" else (x2 - x1))


def _line_power(taps, resistance):
    """Power of a line of resistance per um that taps feed (+) and drain (-) at positions along it."""
    taps, power, current = sorted(taps), 0.0, 0.0
    for (here, flow), (there, _) in zip(taps, taps[1:]):
        current += flow
        power += current ** 2 * (there - here) * resistance
    return power


def rate(drawing, rules=None):
    """Each main net's rating: the checks (what, current mA, capacity mA) and the series resistance.

    Resistance model: the power that the drawn geometry dissipates when the net carries its design
    current, over that current squared. Row lines draw a uniform current per um and are fed by their
    stacks; a stack takes the current of the band nearest it, and its TopVia1 cuts are those of its
    column within REACH of it and nearer it than any other stack; a net's straps are one line along y,
    fed and drained where its rows (and its header) cross them; a header is one line along x from its
    port, drained equally by the net's columns.
    """
    rules = rules or kit_rules()
    dc = lambda name: rules[name]["dc"]
    nets = {net: {"checks": [], "power": 0.0, "cuts": {}, "widths": {}, "parts": {}} for net in MAIN_NETS}
    cut_centres = {name: _cut_centres(drawing, name) for name in CUTS if name != "Cont"}

    def dissipate(net, part, power):
        nets[net]["power"] += power
        nets[net]["parts"][part] = nets[net]["parts"].get(part, 0.0) + power

    def check(net, what, current, capacity):
        nets[net]["checks"].append((what, current, capacity))

    def cuts(net, name, count, current, what):
        nets[net]["cuts"][name] = nets[net]["cuts"].get(name, 0) + count
        check(net, f"{what} {name} {count} cuts", current, count * dc(name))
        if count:
            dissipate(net, name, current ** 2 * rules[name]["cut"] / count)

    for index, band in enumerate(drawing.bands):
        net, (x1, y1, x2, y2), current = band["net"], band["box"], band["current"]
        density = current / (x2 - x1)
        widths = {name: _width(drawing, name, band["box"], "y") for name in band["metals"]}
        capacity = sum(dc(name) * width for name, width in widths.items())
        conductance = sum(width / rules[name]["sheet"] for name, width in widths.items())
        nets[net]["widths"]["row line"] = min(nets[net]["widths"].get("row line", 1e9), y2 - y1)
        what = f"row line {index} ({band['side']}, y {y1:.2f})"
        levels = ["Via1"] + [STACK[STACK.index(name) - 1] for name in band["metals"][1:]]
        for name in levels:
            cuts(net, name, len(_cuts(drawing, cut_centres, name, band["box"])), current, what)
        if band["link"]:
            continue
        feeds = sorted(band["feeds"], key=lambda stack: stack["box"][0])
        if not feeds:
            check(net, f"{what} has no stack", current, 0.0)
            continue
        edges = [x1] + [value for stack in feeds for value in stack["box"][0::2]] + [x2]
        worst = 0.0
        for number_, (start, end) in enumerate(zip(edges[0::2], edges[1::2])):
            length = max(0.0, end - start)
            if number_ in (0, len(feeds)):
                worst = max(worst, density * length)
                dissipate(net, "row lines", density ** 2 * length ** 3 / (3 * conductance))
            else:
                worst = max(worst, density * length / 2)
                dissipate(net, "row lines", 2 * density ** 2 * (length / 2) ** 3 / (3 * conductance))
        check(net, f"{what} between stacks", worst, capacity)
        for number_, stack in enumerate(feeds):
            low = x1 if number_ == 0 else (feeds[number_ - 1]["box"][2] + stack["box"][0]) / 2
            high = x2 if number_ + 1 == len(feeds) else (stack["box"][2] + feeds[number_ + 1]["box"][0]) / 2
            stack["current"] = density * (high - low)
            for name in stack["levels"]:
                cuts(net, name, len(_cuts(drawing, cut_centres, name, stack["box"])), stack["current"],
                     f"stack at x {stack['box'][0]:.1f} on {what}")

    # A sheet carries the current of its lower row line across to the upper one, up through its whole
    # width, over the distance between the two lines' centres.
    for link in drawing.links:
        net, (x1, y1, x2, y2) = link["net"], link["box"]
        below, above = link["bands"]
        current = min(below["current"], above["current"])
        across = (above["box"][1] + above["box"][3]) / 2 - (below["box"][1] + below["box"][3]) / 2
        width = x2 - x1
        check(net, f"sheet at y {y1:.2f}", current, dc("Metal3") * width)
        dissipate(net, "sheets", current ** 2 * rules["Metal3"]["sheet"] * across / width)
        nets[net]["widths"]["sheet"] = min(nets[net]["widths"].get("sheet", 1e9), width)

    for column in drawing.columns:
        net, (x1, y1, x2, y2) = column["net"], column["box"]
        stacks = sorted(column["stacks"], key=lambda stack: stack["box"][1])
        centres = [(stack["box"][1] + stack["box"][3]) / 2 for stack in stacks]
        vias = _cuts(drawing, cut_centres, "TopVia1", column["box"])
        pieces = [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in
                  _region(drawing, "Metal5", column["box"]).merged().each()]
        for number_, stack in enumerate(stacks):
            width5 = _width(drawing, "Metal5", stack["box"], "x")
            centre = (stack["box"][1] + stack["box"][3]) / 2
            piece = next((box for box in pieces if box.bottom <= centre <= box.top), None)
            low = -1e9 if number_ == 0 else (centres[number_ - 1] + centres[number_]) / 2
            high = 1e9 if number_ + 1 == len(stacks) else (centres[number_] + centres[number_ + 1]) / 2
            low, high = max(low, centres[number_] - REACH), min(high, centres[number_] + REACH)
            if piece is None:
                low = high
            else:
                low, high = max(low, piece.bottom), min(high, piece.top)
            mine = [point.y * drawing.layout.dbu for point in vias if low <= point.y * drawing.layout.dbu < high]
            what = f"column at x {x1:.1f}, stack at y {centres[number_]:.2f}"
            cuts(net, "TopVia1", len(mine), stack["current"], what)
            if mine:
                # Metal5 carries to the cuts beyond the stack's own footprint, on each side their share
                sy1, sy2 = stack["box"][1], stack["box"][3]
                share = max(sum(y >= sy2 for y in mine), sum(y < sy1 for y in mine))
                check(net, f"{what} Metal5 {width5:.2f} um", stack["current"] * share / len(mine), dc("Metal5") * width5)

    for net in MAIN_NETS:
        columns = [column for column in drawing.columns if column["net"] == net]
        bands = [band for band in drawing.bands if band["net"] == net]
        if not columns:
            continue
        widths = {name: sum(_width(drawing, name, column["box"], "x") for column in columns)
                  for name in ("Metal5", "TopMetal1", "TopMetal2")}
        conductance = {name: width / rules[name]["sheet"] for name, width in widths.items()}
        total = sum(conductance[name] for name in ("TopMetal1", "TopMetal2"))
        for name in ("TopMetal1", "TopMetal2"):
            share = MAIN_CURRENT * conductance[name] / total
            nets[net]["widths"][f"{name} straps"] = widths[name]
            check(net, f"straps {name} {widths[name]:.1f} um", share, dc(name) * widths[name])
        top_share = MAIN_CURRENT * conductance["TopMetal2"] / total
        count = sum(len(_cuts(drawing, cut_centres, "TopVia2", column["box"])) for column in columns)
        cuts(net, "TopVia2", count, top_share, "straps")

        # the straps as one line along y, fed and drained by the rows (and the header) where they cross it
        header = next((header for header in drawing.headers if header["net"] == net), None)
        sides = sorted({band["side"] for band in bands})
        taps = [((band["box"][1] + band["box"][3]) / 2, band["current"] * (1 if band["side"] == sides[0] else -1))
                for band in bands]
        if header:
            taps.append(((header["box"][1] + header["box"][3]) / 2, -sum(current for _, current in taps)))
        dissipate(net, "straps", _line_power(taps, 1.0 / sum(conductance.values())))
        if header:
            _, hy1, _, hy2 = header["box"]
            height = {name: _width(drawing, name, header["box"], "y") for name in header["metals"]}
            nets[net]["widths"]["header"] = hy2 - hy1
            check(net, f"header {'+'.join(header['metals'])} {hy2 - hy1:.1f} um", MAIN_CURRENT,
                  sum(dc(name) * value for name, value in height.items()))
            taps = [((column["box"][0] + column["box"][2]) / 2, -MAIN_CURRENT / len(columns)) for column in columns]
            taps.append((header["port"], MAIN_CURRENT))
            dissipate(net, "header", _line_power(taps, 1.0 / sum(value / rules[name]["sheet"]
                                                                 for name, value in height.items())))

    for net, entry in nets.items():
        entry["current"] = MAIN_CURRENT
        entry["margin"] = min((capacity / current - 1 if current > 0 else float("inf"))
                              for _, current, capacity in entry["checks"]) if entry["checks"] else float("nan")
        entry["resistance"] = entry["power"] / MAIN_CURRENT ** 2
    return nets


def failures(drawing, rules=None, nets=None):
    """Every check of a main net whose drawn capacity is under its current with 20% to spare.

    nets is a rating of the drawing that rate() has already made.
    """
    nets = nets or rate(drawing, rules)
    return [(net, what, current, capacity) for net, entry in nets.items()
            for what, current, capacity in entry["checks"] if capacity < SPARE * current - 1e-9]


def rating_table(nets):
    lines = [f"{'net':4} {'I/mA':>5} {'row line':>8} {'TM1':>6} {'TM2':>6} {'header':>6} "
             f"{'Via1':>5} {'Via2':>5} {'Via3':>5} {'Via4':>5} {'TV1':>5} {'TV2':>4} {'margin':>7} {'R/mohm':>7}"]
    for net, entry in nets.items():
        widths, cuts = entry["widths"], entry["cuts"]
        lines.append(f"{net:4} {entry['current']:5.0f} {widths.get('row line', 0):8.2f} "
                     f"{widths.get('TopMetal1 straps', 0):6.1f} {widths.get('TopMetal2 straps', 0):6.1f} "
                     f"{widths.get('header', 0):6.1f} "
                     + " ".join(f"{cuts.get(name, 0):5d}" for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1"))
                     + f" {cuts.get('TopVia2', 0):4d} {entry['margin'] * 100:6.0f}% {entry['resistance'] * 1e3:7.1f}")
    total = sum(entry["resistance"] for entry in nets.values())
    lines.append(f"widths in um (straps summed over the net's columns), cuts summed over the net, margin the "
                 f"least of capacity over current less 1 (20% needed); series resistance {total * 1e3:.1f} mohm in all")
    return "\n".join(lines)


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

    # stack: M1 rows, then M2 and M3 rows in turn under one thick oxide
    stack_lv = draw_rows(drawing, devices, ["xm1"] * len(rows_of(devices["xm1"])), 0.0, 0.0, False, STACK_SOURCE_BAND)
    hv_bottom = max(row.top for row in stack_lv) + 5.0
    order = interleaved(("xm2", len(rows_of(devices["xm2"]))), ("xm3", len(rows_of(devices["xm3"]))))
    stack_hv = draw_rows(drawing, devices, order, 0.0, hv_bottom, False, STACK_SOURCE_BAND, FLIPPED)
    thick_oxide(drawing, stack_hv)
    stack = stack_lv + stack_hv

    # straps of the main nets over the stack, and a p+ ring to gnd around it, joined to every row's tap
    d_top = draw_straps(drawing, stack, devices)
    stack_left, stack_right = min(row.left for row in stack), max(row.right for row in stack)
    stack_top = max(row.top for row in stack)
    stack_ring = guard_ring(drawing, stack_left - RING_GAP, -RING_GAP, stack_right + RING_GAP, stack_top + RING_GAP)
    for row in stack:
        drawing.box("Metal1", stack_left - RING_GAP - RING / 2, row.tap[0] + 0.1, row.left + 0.5, row.tap[1] - 0.1)

    # spines between the stack and the detector, one per net, the shared ones in the middle
    stack_nets, detector_nets = [], []
    for row in stack:
        stack_nets += [net for net, _, _ in row.lines if net not in stack_nets]
    for name in DETECTOR_DEVICES + WELL_SWITCHES:
        detector_nets += [net for net in mos_nets(devices[name]).values() if net not in detector_nets]
    shared = [net for net in stack_nets if net in detector_nets]
    nets = ([net for net in stack_nets if net not in shared] + shared
            + [net for net in detector_nets if net not in shared])
    nets = [net for net in nets if net not in NO_SPINE]
    spines, x = {}, stack_ring[2] + 1.0
    for net in nets:
        width = SPINE_WIDTH.get(net, 1.5)
        spines[net] = (x, x + width)
        x += width + SPINE_SPACE

    # Detector: one n-well per net, w1 with D1's rows below and w2 with D2's rows above, each well's
    # switches in it under its detector rows. D1 and D2 give up a common centroid for this. Their match
    # sets nothing critical, because the equal MIMs across them split the reverse voltage.
    # Rows widen upwards inside a well. A narrower row above a wider one puts a notch of the well at its
    # tap, where the kit's deck, which derives nBuLay from the n-well, finds 1.46 um against NBL.b.
    order = []
    for detector_device in DETECTOR_DEVICES:
        bulk = mos_nets(devices[detector_device])["tap"]
        switches = [name for name in WELL_SWITCHES if mos_nets(devices[name])["tap"] == bulk]
        names = sorted(switches, key=lambda name: max(rows_of(devices[name]))) + [detector_device]
        order += [name for name in names for _ in rows_of(devices[name])]
    stray = set(WELL_SWITCHES) - set(order)
    if stray:
        raise SystemExit(f"{schematic}: {', '.join(sorted(stray))} in neither detector well")
    detector = draw_rows(drawing, devices, order, x + DETECTOR_RING_GAP + RING + 1.7, 0.0, True,
                         {name: "low" for name in order})
    drawing.detector = detector
    thick_oxide(drawing, detector)

    # A p+ ring to gnd around the detector, a p+ tie between its two wells and one in each notch that a
    # narrower switch row leaves, each joined to the ring in Metal1. Every p+ source and drain of the
    # detector then lies within 17 um of a tie, the middle of the four D1 or D2 rows being farthest.
    # No n-well ring lies between the two rings: pa_core has no supply port (g1 g2 t d nb gnd) to tie one to.
    wells = [row.well for row in detector]
    inner = (min(w[0] for w in wells) - DETECTOR_RING_GAP, min(w[1] for w in wells) - DETECTOR_RING_GAP,
             max(w[2] for w in wells) + DETECTOR_RING_GAP, max(w[3] for w in wells) + DETECTOR_RING_GAP)
    detector_ring = guard_ring(drawing, *inner)
    left_joint, right_joint = (inner[0] - RING / 2, inner[0] + 0.9), (inner[2] + RING / 2, inner[2] - 0.9)
    for below, above in zip(detector, detector[1:]):
        if below.nets["tap"] != above.nets["tap"]:
            middle, start, joints = (below.well[3] + above.well[1]) / 2, inner[0] + 0.5, (left_joint, right_joint)
        elif below.well[2] < above.well[2] - 1e-6:
            middle, start, joints = above.well[1] - WELL_GAP / 2, below.well[2] + (WELL_GAP - TIE) / 2, (right_joint,)
        else:
            continue
        ptap(drawing, start, middle - TIE / 2, inner[2] - 0.5, middle + TIE / 2)
        for edge, end in joints:
            drawing.box("Metal1", min(edge, end), middle - 0.15, max(edge, end), middle + 0.15)

    # Both rings join the gnd spine through one Metal2 link along their bottom pieces
    link = (stack_ring[1] + 0.15, stack_ring[1] + RING - 0.15)
    drawing.box("Metal2", stack_ring[2] - RING, link[0] - 0.05, detector_ring[0] + RING, link[1] + 0.05)
    for x1 in (stack_ring[2] - RING, detector_ring[0]):
        drawing.box("Metal1", x1 + 0.1, link[0] - 0.05, x1 + RING - 0.1, link[1] + 0.05)
        drawing.cuts("Via1", x1 + 0.1, link[0] - 0.05, x1 + RING - 0.1, link[1] + 0.05)

    # lines out to their spines; lines of a net that overlap or nearly touch on its spine are joined
    # there and share one via array
    landings = {net: [] for net in spines}
    landings["gnd"].append((link[0] - 0.05, link[1] + 0.05))
    # a main net's band lines join its spine from one row only: the straps join its rows
    joined = set()
    for row in stack:
        for net, bottom, top in row.lines:
            if net not in spines or ((net, bottom, top) in row.bands.values() and net in joined):
                continue
            if (net, bottom, top) in row.bands.values() and net in MAIN_NETS:
                joined.add(net)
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
    channel = max([row.top for row in stack + detector] + [d_top, detector_ring[3]]) + 3.0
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
        if net not in ("d", "gnd"):  # these two are labelled on their TopMetal2 headers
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

    # the main nets' rating, and their series resistances for the resistance record (make resistance)
    nets = rate(drawing)
    print(rating_table(nets))
    record = target.with_name(f"{target.stem}_resistance.json")
    record.write_text(json.dumps({net: round(entry["resistance"], 6) for net, entry in nets.items()}, indent=1) + "\n")
    print(f"{record}: series resistance of each main net in ohm")
    low = failures(drawing, nets=nets)
    for net, what, current, capacity in low:
        print(f"{net}: {what} carries {current:.2f} mA against {capacity:.2f} mA, under 20% to spare")
    return 1 if low else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
