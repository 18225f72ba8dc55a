# ----------------------------------------------------------------------------
# test_layout.py  folding, MIM gaps and refusals of the core layout
# ----------------------------------------------------------------------------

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
# Whole cell
# ============================================================================

def test_the_core_labels_its_ports_and_switched_wells():
    drawing = layout.draw()
    texts = set()
    for metal in ("Metal3", "Metal4"):
        for shape in drawing.top.shapes(drawing.layer(metal, 25)).each():
            texts.add(shape.text.string)
    assert {"g1", "g2", "t", "d", "nb", "gnd", "w1", "w2", "g3", "pk"} <= texts


def test_a_device_with_no_place_is_refused(tmp_path):
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    extra = schematic.replace(".ends pa_core", "xw3a  w1  mid  d  w1  sg13_hv_pmos  w=10u  l=0.45u  ng=2  m=8\n.ends pa_core")
    path = tmp_path / "pa_core.spice"
    path.write_text(extra)
    with pytest.raises(SystemExit, match="xw3a"):
        layout.draw(path)


def test_a_passive_net_outside_the_bus_order_is_refused(tmp_path):
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    extra = schematic.replace(".ends pa_core", "xcx  g3  nb  cap_cmim  w=10u  l=10u\n.ends pa_core")
    path = tmp_path / "pa_core.spice"
    path.write_text(extra)
    with pytest.raises(SystemExit, match="nb"):
        layout.draw(path)
