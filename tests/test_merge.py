# ----------------------------------------------------------------------------
# test_merge.py  known-answer tests of the finger merge
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import merge, netlist, wells

ROOT = Path(__file__).resolve().parent.parent

HEADER = "* cell, extracted by Magic\n.subckt cell d g s gnd\n"
FOOTER = ".ends cell\n"


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


UNITS = (
    ".subckt cell d g s gnd\n"
    "xa   d  g  s  gnd  sg13_hv_nmos  w=10u  l=0.45u  ng=2  m=3\n"
    ".ends cell\n"
)


def merged(body, schematic=UNITS, wells=()):
    text, before, groups, units = merge.merge(HEADER + body + FOOTER, schematic, wells)
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    return text, instances, before, groups, units


# ============================================================================
# Drawn units
# ============================================================================

SIX_FINGERS = (
    "X0 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u pre_layout=0\n"
    "X1 s g d gnd sg13_hv_nmos ad=3p pd=7u as=1p ps=5u w=5u l=0.45u pre_layout=0\n"
    "X2 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u pre_layout=0\n"
    "X3 s g d gnd sg13_hv_nmos ad=3p pd=7u as=1p ps=5u w=5u l=0.45u pre_layout=0\n"
    "X4 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u pre_layout=0\n"
    "X5 s g d gnd sg13_hv_nmos ad=3p pd=7u as=1p ps=5u w=5u l=0.45u pre_layout=0\n"
    "C0 d g 1.5e-15\n"
)


def test_fingers_merge_into_the_drawn_units():
    text, instances, before, groups, units = merged(SIX_FINGERS)
    assert (before, groups, units) == (6, 1, 3)
    assert instances[0][:6] == ["xa", "d", "g", "s", "gnd", "sg13_hv_nmos"]
    values = parameters(instances[0])
    assert values["w"] == "10u" and values["ng"] == "2" and values["m"] == "3" and values["l"] == "0.45u"
    assert "C0 d g 1.5e-15" in text.splitlines()


def test_the_units_hold_the_drawn_width_fingers_and_junctions():
    _, instances, _, _, _ = merged(SIX_FINGERS)
    values = parameters(instances[0])
    units = int(values["m"])
    assert float(values["w"].rstrip("u")) * units == pytest.approx(6 * 5)
    assert int(values["ng"]) * units == 6

    # drain d: 1p from each straight finger and 1p from each swapped one's source side
    assert float(values["ad"]) * units == pytest.approx(3 * 1e-12 + 3 * 1e-12)
    assert float(values["as"]) * units == pytest.approx(3 * 2e-12 + 3 * 3e-12)
    assert float(values["pd"]) * units == pytest.approx(3 * 5e-6 + 3 * 5e-6)
    assert float(values["ps"]) * units == pytest.approx(3 * 10e-6 + 3 * 7e-6)


@pytest.mark.parametrize("first, second", [("d g s", "s g d"), ("s g d", "d g s")])
def test_the_drain_follows_the_schematic_whichever_finger_comes_first(first, second):
    body = (
        f"X0 {first} gnd sg13_hv_nmos ad=1p pd=5u as=4p ps=10u w=5u l=0.45u\n"
        f"X1 {second} gnd sg13_hv_nmos ad=1p pd=5u as=4p ps=10u w=5u l=0.45u\n"
    )
    _, instances, _, _, _ = merged(body, UNITS.replace("m=3", "m=1"))
    values = parameters(instances[0])
    assert instances[0][1:4] == ["d", "g", "s"]
    assert float(values["ad"]) == pytest.approx(5e-12)
    assert float(values["as"]) == pytest.approx(5e-12)


def test_an_asymmetric_finger_puts_its_areas_on_the_right_side():
    body = (
        "X0 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u\n"
        "X1 s g d gnd sg13_hv_nmos ad=3p pd=7u as=1p ps=5u w=5u l=0.45u\n"
    )
    _, instances, _, _, _ = merged(body, UNITS.replace("m=3", "m=1"))
    values = parameters(instances[0])
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(10e-6)
    assert float(values["ps"]) == pytest.approx(17e-6)


def test_every_merged_device_keeps_the_gate_overlap():
    text, instances, _, _, _ = merged(SIX_FINGERS)
    assert parameters(instances[0])["pre_layout"] == "1"
    assert "pre_layout=0" not in text


@pytest.mark.parametrize("body", [SIX_FINGERS.split("X5")[0], SIX_FINGERS + SIX_FINGERS.splitlines(True)[0]])
def test_a_finger_count_that_is_no_whole_number_of_units_fails(body):
    with pytest.raises(merge.MergeError, match="xa: drawn"):
        merged(body)


def test_the_units_follow_the_schematic_finger_count():
    _, instances, _, _, units = merged(SIX_FINGERS, UNITS.replace("w=10u  l=0.45u  ng=2  m=3", "w=15u  l=0.45u  ng=3  m=2"))
    values = parameters(instances[0])
    assert (values["w"], values["ng"], values["m"], units) == ("15u", "3", "2", 2)
    assert float(values["ad"]) == pytest.approx(3e-12)


def test_fingers_narrower_than_the_units_fail():
    with pytest.raises(merge.MergeError, match="xa: drawn"):
        merged(SIX_FINGERS, UNITS.replace("w=10u  l=0.45u  ng=2  m=3", "w=10u  l=0.45u  ng=4  m=3"))


def test_copies_already_multiplied_add_up():
    body = (
        "X0 d g s gnd sg13_hv_nmos w=5u l=0.45u as=1p m=2\n"
        "X1 d g s gnd sg13_hv_nmos w=5u l=0.45u as=4p m=4\n"
    )
    _, instances, _, _, _ = merged(body)
    values = parameters(instances[0])
    assert values["m"] == "3"
    assert float(values["as"]) == pytest.approx((2e-12 + 16e-12) / 3)


@pytest.mark.parametrize("first, second", [("5u", "4u"), ("4u", "5u")])
def test_unequal_widths_stay_apart_in_either_order(first, second):
    body = (
        f"X0 d g s gnd sg13_hv_nmos w={first} l=0.45u\n"
        f"X1 d g s gnd sg13_hv_nmos w={second} l=0.45u\n"
    )
    with pytest.raises(merge.MergeError, match="2 extracted groups"):
        merged(body)


def test_other_nets_stay_apart():
    body = (
        "X0 d g s gnd sg13_hv_nmos w=5u l=0.45u\n"
        "X1 d s g gnd sg13_hv_nmos w=5u l=0.45u\n"
        "X2 d g s d sg13_hv_pmos w=5u l=0.45u\n"
        "X3 d g s gnd sg13_hv_pmos w=5u l=0.45u\n"
    )
    schematic = (
        ".subckt cell d g s gnd\n"
        "xa  d  g  s  gnd  sg13_hv_nmos  w=5u  l=0.45u\n"
        "xb  d  s  g  gnd  sg13_hv_nmos  w=5u  l=0.45u\n"
        "xc  d  g  s  d    sg13_hv_pmos  w=5u  l=0.45u\n"
        "xd  d  g  s  gnd  sg13_hv_pmos  w=5u  l=0.45u\n"
        ".ends cell\n"
    )
    _, instances, _, groups, units = merged(body, schematic)
    assert (groups, units) == (4, 4)
    assert sorted(words[0] for words in instances) == ["xa", "xb", "xc", "xd"]


def test_capacitors_resistors_and_other_devices_are_kept():
    body = (
        "X5 d gnd cap_cmim l=12u w=12u\n"
        "X6 d gnd cap_cmim l=12u w=12u\n"
        "X7 g s gnd rppd l=20u w=1u b=0\n"
        "Cw0 d gnd 4.66744e-14\n"
        "Cw1 g s 2e-16\n"
        "Rfloat0 net_1 0 1e15\n"
    )
    text, instances, before, groups, units = merged(body, ".subckt cell d g s gnd\n.ends cell\n")
    assert (before, groups, units) == (3, 2, 2)
    lines = text.splitlines()
    for line in ("Cw0 d gnd 4.66744e-14", "Cw1 g s 2e-16", "Rfloat0 net_1 0 1e15", ".subckt cell d g s gnd", ".ends cell"):
        assert line in lines
    assert parameters(instances[0])["m"] == "2"


# ============================================================================
# Well junctions
# ============================================================================

def test_each_well_gets_its_junction_to_the_last_port():
    found = [("w1", 1000.0, 0.0), ("w2", 0.0, 1000.0)]
    text, _, _, _, _ = merged(SIX_FINGERS, wells=found)
    lines = text.splitlines()
    junctions = [line.split() for line in lines if line.startswith("Cwell")]
    assert [words[1:3] for words in junctions] == [["w1", "gnd"], ["w2", "gnd"]]
    assert float(junctions[0][3]) == pytest.approx(1000 * 0.0299e-15 + 3.22e-15)
    assert float(junctions[1][3]) == pytest.approx(1000 * 0.2944e-15 + 3.22e-15)
    assert lines.index(".ends cell") > max(lines.index(line) for line in lines if line.startswith("Cwell"))


def test_a_row_well_is_about_an_eighth_of_a_picofarad():
    (line,) = wells.junction_lines([("w1", 1183.58, 301.8)], "gnd")
    assert float(line.split()[3]) == pytest.approx(127.5e-15, rel=0.01)


WELL_DECK = """well junction against the kit's model
.lib {models}/cornerDIO.lib dio_tt
vwell well 0 dc 2.7 ac 1
xwell well 0 ddnwpsub ab={area}p pb={perimeter}u
.control
ac lin 1 1e9 1e9
let farad = abs(imag(vwell#branch))/(2*pi*1e9)
print farad
.endc
.end
"""


@pytest.mark.parametrize("area, perimeter", [(1183.58, 301.8), (165.0, 56.36), (4000.0, 20.0)])
def test_the_junction_matches_the_kit_model_at_its_bias(tmp_path, area, perimeter):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = tmp_path / "well.sp"
    deck.write_text(WELL_DECK.format(models=models, area=area, perimeter=perimeter))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = [line for line in result.stdout.splitlines() if line.strip().startswith("farad")]
    assert result.returncode == 0 and found, result.stdout + result.stderr
    kit = float(found[0].split("=")[1])
    (line,) = wells.junction_lines([("w1", area, perimeter)], "gnd")
    assert float(line.split()[3]) == pytest.approx(kit, rel=0.01)


def drawn_wells(path, labels):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    well, text = layout.layer(31, 0), layout.layer(31, 25)
    for index, label in enumerate(labels):
        x = index * 20.0
        cell.shapes(well).insert(db.DBox(x, 0.0, x + 10.0 + index, 5.0))
        if label:
            cell.shapes(text).insert(db.DText(label, db.DTrans(x + 1.0, 1.0)))
    layout.write(str(path))


def test_wells_are_read_by_net_with_their_area_and_edge(tmp_path):
    path = tmp_path / "cell.gds"
    drawn_wells(path, ["w2", "w1"])
    found = wells.wells_of(path, "cell")
    assert [net for net, _, _ in found] == ["w2", "w1"]
    assert found[0][1:] == pytest.approx((50.0, 30.0))
    assert found[1][1:] == pytest.approx((55.0, 32.0))


def test_a_well_without_its_net_fails(tmp_path):
    path = tmp_path / "cell.gds"
    drawn_wells(path, ["w1", ""])
    with pytest.raises(wells.WellError, match="none"):
        wells.wells_of(path, "cell")


@pytest.mark.parametrize("content", [b"", b"not a layout"])
def test_a_missing_or_garbled_layout_fails(tmp_path, content):
    path = tmp_path / "cell.gds"
    path.write_bytes(content)
    with pytest.raises(wells.WellError):
        wells.wells_of(path, "cell")
    with pytest.raises(wells.WellError):
        wells.wells_of(tmp_path / "none.gds", "cell")


def test_a_layout_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.gds"
    drawn_wells(path, ["w1"])
    with pytest.raises(wells.WellError, match="no cell"):
        wells.wells_of(path, "other")


# ============================================================================
# Garbled input
# ============================================================================

@pytest.mark.parametrize("line", [
    "X0 d g s gnd sg13_hv_nmos w= l=0.45u\n",
    "X0 d g s sg13_hv_nmos w=5u l=0.45u\n",
    "X0 d g s gnd sg13_hv_nmos w=5u l=0.45u ad=lots\n",
    "X0 d g s gnd sg13_hv_nmos w=5u extra l=0.45u\n",
    "X0\n",
    "Cw0 d gnd\n",
    "Cw0 d gnd big\n",
    "Q0 c b e npn13G2\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(merge.MergeError):
        merge.merge(HEADER + line + FOOTER, UNITS)


# ============================================================================
# Schematic names
# ============================================================================

SCHEMATIC = (
    ".subckt cell d g s gnd\n"
    "xa   d  g  s  gnd  sg13_hv_nmos  w=10u  l=0.45u  ng=2  m=2   ; two units\n"
    "xb   s  d  g  gnd  sg13_hv_pmos  w=5u   l=0.45u  ng=1  m=1\n"
    "xc   d  gnd  cap_cmim  w=12u  l=12u\n"
    ".ends cell\n"
)
FINGERS = [
    "X0 d g s gnd sg13_hv_nmos w=5u l=0.45u\n",
    "X1 s g d gnd sg13_hv_nmos w=5u l=0.45u\n",
    "X2 d g s gnd sg13_hv_nmos w=5u l=0.45u\n",
    "X3 s g d gnd sg13_hv_nmos w=5u l=0.45u\n",
    "X4 g d s gnd sg13_hv_pmos w=5u l=0.45u\n",
    "X5 d gnd cap_cmim l=12u w=12u\n",
]


def named(body, schematic=SCHEMATIC):
    text, _, _, _ = merge.merge(HEADER + body + FOOTER, schematic)
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.lower().startswith("x")}


@pytest.mark.parametrize("fingers", [FINGERS, FINGERS[::-1]])
def test_transistors_take_their_schematic_names_in_either_order(fingers):
    instances = named("".join(fingers))
    assert set(instances) == {"xa", "xb", "X5"}
    assert instances["xa"] == ["d", "g", "s", "gnd"]
    assert instances["xb"] == ["s", "d", "g", "gnd"]


def test_a_schematic_device_without_fingers_fails():
    with pytest.raises(merge.MergeError, match="xb"):
        named("".join(FINGERS[:4] + FINGERS[5:]))


def test_fingers_without_a_schematic_device_fail():
    with pytest.raises(merge.MergeError, match="X9"):
        named("".join(FINGERS) + "X9 d g gnd gnd sg13_hv_nmos w=5u l=0.45u\n")


def test_a_device_split_over_two_widths_fails():
    body = "".join(FINGERS[:3]) + "X3 s g d gnd sg13_hv_nmos w=4u l=0.45u\n" + "".join(FINGERS[4:])
    with pytest.raises(merge.MergeError, match="2 extracted groups"):
        named(body)


@pytest.mark.parametrize("fingers", [FINGERS[1:], FINGERS[:1] + FINGERS + FINGERS[:1]])
def test_a_width_that_differs_from_the_schematic_fails(fingers):
    with pytest.raises(merge.MergeError, match="xa: drawn"):
        named("".join(fingers))


def test_a_length_that_differs_from_the_schematic_fails():
    body = "".join(line.replace("l=0.45u", "l=0.5u") if "pmos" in line else line for line in FINGERS)
    with pytest.raises(merge.MergeError, match="xb: drawn"):
        named(body)


def test_two_schematic_devices_on_the_same_nets_fail():
    schematic = SCHEMATIC.replace("xb   s  d  g", "xb   d  g  s").replace("sg13_hv_pmos", "sg13_hv_nmos")
    with pytest.raises(merge.MergeError, match="share their nets|extracted groups"):
        named("".join(FINGERS), schematic)


def test_an_extracted_name_equal_to_a_schematic_name_fails():
    body = "".join(FINGERS[:5]) + "XA d gnd cap_cmim l=12u w=12u\n"
    with pytest.raises(merge.MergeError, match="xa"):
        named(body)


@pytest.mark.parametrize("schematic", [
    "",
    ".subckt other d g s gnd\n.ends other\n",
    SCHEMATIC.replace("w=10u", "w=wide"),
    SCHEMATIC.replace("xb   s  d  g  gnd", "xb   s  d  g"),
])
def test_a_missing_or_garbled_schematic_fails(schematic):
    with pytest.raises(merge.MergeError):
        named("".join(FINGERS), schematic)


def core_fingers():
    """The core's schematic MOS devices and one finger line per gate finger, as Magic writes them."""
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    devices = [device for device in netlist.instances_of(schematic, "pa_core") if device.model in merge.MOS_MODELS]
    fingers = []
    for index, device in enumerate(devices):
        count = int(netlist.number(device.parameters["ng"]) * netlist.number(device.parameters["m"]))
        width = netlist.number(device.parameters["w"]) / netlist.number(device.parameters["ng"]) * 1e6
        drain, gate, source, bulk = device.nodes
        size = f"w={width:.6g}u l={device.parameters['l']} ad=1p as=2p pd=3u ps=4u pre_layout=0"
        fingers.append(f"X{2 * index} {drain} {gate} {source} {bulk} {device.model} {size} m={count // 2}\n")
        fingers.append(f"X{2 * index + 1} {source} {gate} {drain} {bulk} {device.model} {size} m={count - count // 2}\n")
    text, _, _, _ = merge.merge(".subckt pa_core g1 g2 t d nb gnd\n" + "".join(fingers) + ".ends pa_core\n", schematic)
    merged = {line.split()[0]: parameters(line.split()) for line in text.splitlines() if line.startswith("x")}
    return devices, merged


def test_every_core_device_keeps_its_drawn_width_fingers_and_junction_area():
    devices, merged = core_fingers()
    assert {device.name for device in devices} == set(merged)
    for device in devices:
        values = merged[device.name]
        fingers = netlist.number(device.parameters["ng"]) * netlist.number(device.parameters["m"])
        units = float(values["m"])
        assert units * netlist.number(values["w"]) == pytest.approx(
            netlist.number(device.parameters["w"]) * netlist.number(device.parameters["m"])), device.name
        assert units * float(values["ng"]) == pytest.approx(fingers), device.name
        assert units * (float(values["ad"]) + float(values["as"])) == pytest.approx(fingers * 3e-12), device.name
        assert values["pre_layout"] == "1"


def test_the_well_list_reaches_the_merged_core():
    _, merged = core_fingers()
    names = set(merged)

    cells = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))]
    wells = [line.split("[")[0].split(".")[-2] for line in netlist.well_card(cells, "xpa", "pa") if ".xcore_" in line]
    assert wells and set(wells) <= names


# ============================================================================
# Command line
# ============================================================================

def command_files(tmp_path, body):
    source = tmp_path / "cell.spice"
    schematic = tmp_path / "schematic.spice"
    layout = tmp_path / "cell.gds"
    source.write_text(HEADER + body + FOOTER)
    schematic.write_text(SCHEMATIC)
    drawn_wells(layout, ["w1", "w2"])
    return [str(source), str(schematic), str(layout), str(tmp_path / "cell_merged.spice")]


def test_command_line_writes_the_merged_file(tmp_path):
    files = command_files(tmp_path, "".join(FINGERS))
    assert merge.main(["merge"] + files) == 0
    lines = Path(files[3]).read_text().splitlines()
    assert lines[0].startswith("* 6 devices merged into 3 instances of 4 units and 2 well junctions")
    assert any(line.startswith("xa ") and line.endswith("pre_layout=1 m=2") for line in lines)
    assert [line.split()[1] for line in lines if line.startswith("Cwell")] == ["w1", "w2"]


def test_command_line_refuses_a_garbled_file(tmp_path):
    files = command_files(tmp_path, "X0 d g s gnd sg13_hv_nmos w=5u l=\n")
    assert merge.main(["merge"] + files) == 1
    assert not Path(files[3]).exists()


@pytest.mark.parametrize("missing", [1, 2])
def test_command_line_refuses_a_missing_schematic_or_layout(tmp_path, missing):
    files = command_files(tmp_path, "".join(FINGERS))
    Path(files[missing]).unlink()
    assert merge.main(["merge"] + files) == 1
    assert not Path(files[3]).exists()


def test_command_line_refuses_an_unlabelled_well(tmp_path):
    files = command_files(tmp_path, "".join(FINGERS))
    drawn_wells(Path(files[2]), ["w1", ""])
    assert merge.main(["merge"] + files) == 1
    assert not Path(files[3]).exists()
