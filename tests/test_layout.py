# ----------------------------------------------------------------------------
# test_layout.py  folding, MIM gaps, current rating and refusals of the core layout
# ----------------------------------------------------------------------------

import copy
import importlib.util
from pathlib import Path

import pytest

from measure.netlist import Instance

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pa_core_layout", ROOT / "layout" / "pa_core.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


def placed(drawing, name):
    """(x, y, parameters) of every instance of the kit's PCell name in the top cell."""
    found = []
    for instance in drawing.top.each_inst():
        cell = drawing.layout.cell(instance.cell_index)
        if cell.is_pcell_variant() and cell.pcell_declaration().name() == name:
            found.append((instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y, cell.pcell_parameters_by_name()))
    return sorted(found, key=lambda entry: (entry[0], entry[1]))


# ============================================================================
# Resistors
# ============================================================================

@pytest.mark.parametrize("length, height, segments", [
    ("388u", 80.0, 5),
    ("116.5u", 80.0, 2),
    ("13.2u", 80.0, 1),
    ("160u", 80.0, 2),
])
def test_a_long_resistor_folds_into_segments_that_add_up(length, height, segments):
    drawing = layout.Drawing()
    device = Instance("xr", ["a", "b", "gnd"], "rppd", {"w": "1u", "l": length})
    drops, width = layout.resistor(drawing, device, 0.0, 0.0, height)
    units = placed(drawing, "rppd")
    assert len(units) == segments
    total = sum(float(parameters["l"].rstrip("u")) for _, _, parameters in units)
    assert total == pytest.approx(float(length.rstrip("u")), abs=1e-3)
    assert all(float(parameters["l"].rstrip("u")) <= height for _, _, parameters in units)
    assert width == pytest.approx((segments - 1) * layout.FOLD_PITCH + layout.RESISTOR_PITCH)
    assert [drop[0] for drop in drops] == ["a", "b"]


@pytest.mark.parametrize("segments, last_at_top", [(1, True), (2, False), (5, True)])
def test_the_last_end_drops_from_where_the_last_segment_leaves(segments, last_at_top):
    drawing = layout.Drawing()
    device = Instance("xr", ["a", "b", "gnd"], "rppd", {"w": "1u", "l": f"{10 * segments}u"})
    drops, _ = layout.resistor(drawing, device, 0.0, 0.0, 10.0)
    first, last = drops
    assert first[4] < 1.0
    assert (last[4] > 10.0) == last_at_top
    assert last[2] > (segments - 1) * layout.FOLD_PITCH - 0.5


# ============================================================================
# MIM groups
# ============================================================================

@pytest.mark.parametrize("size", ["40u", "63.2u"])
def test_top_plates_of_a_group_keep_their_space(size):
    drawing = layout.Drawing()
    device = Instance("xc", ["a", "b"], "cap_cmim", {"w": size, "l": size, "m": "4"})
    layout.mim_group(drawing, device, 0.0, 0.0)
    unit = drawing.pcell("cmim", w=size, l=size)
    plate = layout.shapes_of(unit, drawing, "TopMetal1")[0]
    positions = placed(drawing, "cmim")
    assert len(positions) == 4
    width = float(size.rstrip("u"))
    step = positions[2][0] - positions[0][0]
    assert step - width + (width - plate.width()) >= layout.TOP_PLATE_SPACE - 1e-6
    assert step - width >= layout.MIM_GAP - 1e-6


# ============================================================================
# Current rating of the main nets
# ============================================================================

def rating_case(column_width, current, metals=("Metal2", "Metal3")):
    """One 20 um row line of d, 1.3 um tall, fed by one strap across its middle."""
    drawing = layout.Drawing()
    drawing.box("Metal1", 0.0, 0.0, 20.0, 1.3)
    drawing.cuts("Via1", 0.0, 0.0, 20.0, 1.3)
    drawing.box("Metal2", 0.0, 0.0, 20.0, 1.3)
    layout.add_band(drawing, "d", 0.0, 0.0, 20.0, 1.3, current, "xm3", metals)
    column = layout.add_column(drawing, "d", 10.0 - column_width / 2, -4.0, 10.0 + column_width / 2, 6.0)
    layout.add_stack(drawing, drawing.bands[0], column)
    return drawing


def checks_of(drawing, net="d"):
    return {what: (current, capacity) for what, current, capacity in layout.rate(drawing)[net]["checks"]}


def test_a_row_line_and_its_stack_have_the_known_rating():
    # 6 mA over 20 um is 0.3 mA/um, so each 7.5 um end of the line carries 2.25 mA into the stack, against
    # 2 mA/um on 1.3 um of Metal2 and of Metal3; the 5 um stack holds 3 rows of 12 cuts a level.
    checks = checks_of(rating_case(5.0, 6.0))
    line = next(value for what, value in checks.items() if what.endswith("between stacks"))
    assert line == pytest.approx((2.25, 5.2))
    for level in ("Via3", "Via4"):
        current, capacity = next(value for what, value in checks.items() if f" {level} 36 cuts" in what)
        assert (current, capacity) == pytest.approx((6.0, 36 * 0.4))
    assert layout.failures(rating_case(5.0, 6.0)) == []


def test_a_strap_below_its_current_fails():
    # two um of TopMetal1 and TopMetal2 hold about 31 mA, not the design current of 95 mA
    found = layout.failures(rating_case(2.0, 2.0))
    assert {"TopMetal1", "TopMetal2"} <= {what.split(" ")[1] for net, what, _, _ in found if what.startswith("straps")}


def test_a_via_array_below_its_current_fails():
    # the 5 um stack's 36 cuts a level hold 14.4 mA, and this row line brings it 16 mA
    found = layout.failures(rating_case(5.0, 16.0))
    assert any(" Via3 36 cuts" in what for _, what, _, _ in found)
    assert any(" Via4 36 cuts" in what for _, what, _, _ in found)


def test_a_row_line_up_to_metal5_needs_no_stack_under_its_strap():
    # 20 um of 1.3 um line holds 3 rows of 49 cuts a level along it, and the strap meets its Metal5
    drawing = rating_case(5.0, 6.0, layout.BAND_METALS)
    nets = layout.rate(drawing)
    assert nets["d"]["cuts"]["Via3"] == nets["d"]["cuts"]["Via4"] == 147
    assert drawing.stacks[0]["levels"] == []
    assert nets["d"]["parts"]["Via4"] == pytest.approx(6.0 ** 2 * 20.0 / 147)
    assert layout.failures(drawing) == []


def link_case(current, length=20.0):
    """Two row lines of nb, 1.3 um tall with centres 5 um apart, joined by a Metal3 sheet."""
    drawing = layout.Drawing()
    lines = [layout.add_band(drawing, "nb", 0.0, bottom, length, bottom + 1.3, current, side, layout.LINK_METALS)
             for bottom, side in ((0.0, "xm2"), (5.0, "xm3"))]
    for line in lines:
        drawing.box("Metal1", *line["box"])
        drawing.cuts("Via1", *line["box"])
        drawing.box("Metal2", *line["box"])
    layout.add_link(drawing, "nb", *lines)
    return drawing


def test_a_sheet_has_the_known_resistance():
    # 5 um across 20 um of Metal3 at 0.103 ohm/sq
    nets = layout.rate(link_case(6.0))
    assert nets["nb"]["parts"]["sheets"] / 6.0 ** 2 == pytest.approx(0.103 * 5.0 / 20.0, rel=1e-3)
    assert layout.failures(link_case(6.0)) == []


def test_a_sheet_below_its_current_fails():
    # 20 um of Metal3 holds 40 mA, without the 20% to spare at 40 mA
    found = layout.failures(link_case(40.0))
    assert any(what.startswith("sheet") for _, what, _, _ in found)


def test_the_kit_rules_are_read_from_its_lef():
    rules = layout.kit_rules()
    assert rules["Metal2"]["dc"] == 2 and rules["Metal2"]["sheet"] == pytest.approx(0.103)
    assert rules["Via2"]["dc"] == pytest.approx(0.4) and rules["TopVia2"]["dc"] == 10
    assert rules["TopMetal1"]["dc"] == 15 and rules["TopMetal2"]["sheet"] == pytest.approx(0.0145)


# ============================================================================
# Whole cell
# ============================================================================

@pytest.fixture(scope="module")
def core():
    return layout.draw()


def texts_on(drawing, layer):
    return [shape.text.string for shape in drawing.top.shapes(drawing.layer(layer, 25)).each()]


def test_the_core_labels_its_ports_and_probed_nets(core):
    texts = set()
    for metal in ("Metal3", "Metal4", "TopMetal2"):
        texts.update(texts_on(core, metal))
    assert {"g1", "g2", "t", "d", "nb", "gnd", "w1", "w2", "g3", "pk", "na", "mid"} <= texts
    # the drain and ground ports land on TopMetal2, where the routes of cells/pa.spice arrive
    assert {"d", "gnd"} <= set(texts_on(core, "TopMetal2"))


def db_polygons(drawing, name):
    import klayout.db as db
    return list(db.Region(drawing.top.shapes(drawing.layer(name))).merged().each())


def test_each_detector_net_has_one_labelled_well(core):
    assert sorted(texts_on(core, "NWell")) == ["w1", "w2"]
    assert len(db_polygons(core, "NWell")) == 2


def test_every_detector_row_sits_in_the_well_of_its_bulk(core):
    import klayout.db as db
    unit = core.layout.dbu
    labels = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
              for shape in core.top.shapes(core.layer("NWell", 25)).each()]
    wells = {name: polygon for polygon in db_polygons(core, "NWell") for name, point in labels if polygon.inside(point)}
    assert [row.device for row in core.detector] == ["xw1a", "xw1b"] + ["xd1"] * 4 + ["xw2a"] * 3 + ["xw2b"] + ["xd2"] * 4
    for row in core.detector:
        x1, y1, x2, y2 = row.well
        box = db.Box(round(x1 / unit), round(y1 / unit), round(x2 / unit), round(y2 / unit))
        assert (db.Region(box) - db.Region(wells[row.nets["tap"]])).is_empty(), row.device


# The reach stated in layout/pa_core.py
TIE_REACH = 17.0


def tie_reach(drawing):
    """Largest distance in um from any p+ active inside an n-well to the nearest p+ active outside one."""
    import klayout.db as db

    def region(name):
        return db.Region(drawing.top.begin_shapes_rec(drawing.layer(name))).merged()

    p_plus, wells = region("Activ") & region("pSD"), region("NWell")
    inside, ties = p_plus & wells, p_plus - wells
    low, high = 0, 100000
    while high - low > 20:
        middle = (low + high) // 2
        if (inside - ties.sized(middle, middle, 2)).is_empty():
            high = middle
        else:
            low = middle
    return high * drawing.layout.dbu


def reach_case(space):
    """A 2 um p+ box in an n-well whose top edge lies space um under a p+ tie."""
    drawing = layout.Drawing()
    for name, box in (("Activ", (0.0, 0.0, 2.0, 2.0)), ("pSD", (0.0, 0.0, 2.0, 2.0)), ("NWell", (-1.0, -1.0, 3.0, 3.0)),
                      ("Activ", (0.0, 2.0 + space, 2.0, 3.0 + space)), ("pSD", (0.0, 2.0 + space, 2.0, 3.0 + space))):
        drawing.box(name, *box)
    return drawing


def test_the_tie_reach_has_the_known_answer():
    # the box's bottom edge is farthest, 2 um more than its top edge
    assert tie_reach(reach_case(8.0)) == pytest.approx(10.0, abs=0.05)
    assert tie_reach(reach_case(20.0)) > TIE_REACH


def test_every_detector_source_and_drain_has_a_tie_close_by(core):
    assert tie_reach(core) < TIE_REACH


def test_every_main_strap_row_line_and_via_array_carries_its_current(core):
    assert layout.failures(core) == []
    nets = layout.rate(core)
    assert set(nets) == set(layout.MAIN_NETS)
    assert all(entry["margin"] >= layout.SPARE - 1 for entry in nets.values())


def read_back(drawing, path):
    """The drawing over its cell as written to GDS and read again, with the same places to rate."""
    drawing.layout.write(str(path))
    written = copy.copy(drawing)
    written.layout = layout.db.Layout()
    written.layout.read(str(path))
    written.top = written.layout.cell(layout.CELL)
    return written


def test_the_written_gds_carries_the_rated_current(core, tmp_path):
    written = read_back(core, tmp_path / "pa_core.gds")
    assert layout.failures(written) == []
    drawn, read = layout.rate(core), layout.rate(written)
    for net in layout.MAIN_NETS:
        assert read[net]["cuts"] == drawn[net]["cuts"], net
        assert read[net]["widths"] == pytest.approx(drawn[net]["widths"]), net


def test_a_written_gds_without_its_top_vias_fails(core, tmp_path):
    written = read_back(core, tmp_path / "pa_core.gds")
    written.top.shapes(written.layer("TopVia1")).clear()
    found = {net for net, what, _, _ in layout.failures(written) if " TopVia1 0 cuts" in what}
    assert found == {"d", "na", "gnd"}


def test_the_drain_leaves_as_20_um_of_top_metal(core):
    header = next(header for header in core.headers if header["net"] == "d")
    assert header["box"][3] - header["box"][1] >= 20.0 - 1e-6 and "TopMetal2" in header["metals"]


def test_nb_joins_each_m2_row_to_the_m3_row_above_it_locally(core):
    assert not [column for column in core.columns if column["net"] == "nb"]
    assert len(core.links) == 4
    for link in core.links:
        below, above = link["bands"]
        assert (below["side"], above["side"]) == ("xm2", "xm3")
        assert above["box"][1] - below["box"][3] < 8.0


def test_a_device_with_no_place_is_refused(tmp_path):
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    extra = schematic.replace(".ends pa_core", "xw3a  w1  mid  d  w1  sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8\n.ends pa_core")
    path = tmp_path / "pa_core.spice"
    path.write_text(extra)
    with pytest.raises(SystemExit, match="xw3a"):
        layout.draw(path)


def test_a_well_switch_in_neither_detector_well_is_refused(tmp_path):
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    moved = schematic.replace("xw2b  w2   mid  pk   w2 ", "xw2b  w2   mid  pk   pk ")
    assert moved != schematic
    path = tmp_path / "pa_core.spice"
    path.write_text(moved)
    with pytest.raises(SystemExit, match="xw2b"):
        layout.draw(path)


def test_a_passive_net_outside_the_bus_order_is_refused(tmp_path):
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    extra = schematic.replace(".ends pa_core", "xcx  g3  nb  cap_cmim  w=10u  l=10u\n.ends pa_core")
    path = tmp_path / "pa_core.spice"
    path.write_text(extra)
    with pytest.raises(SystemExit, match="nb"):
        layout.draw(path)
