# ----------------------------------------------------------------------------
# test_merge.py  known-answer tests of the finger merge
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import merge, netlist

ROOT = Path(__file__).resolve().parent.parent

HEADER = "* cell, extracted by Magic\n.subckt cell d g s gnd\n"
FOOTER = ".ends cell\n"


def merged(body):
    text, before, after = merge.merge(HEADER + body + FOOTER)
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    return text, instances, before, after


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


# ============================================================================
# Merging
# ============================================================================

def test_identical_fingers_merge_into_m():
    body = (
        "X0 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u pre_layout=0\n"
        "X1 d g s gnd sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u pre_layout=0\n"
        "X2 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u pre_layout=0\n"
        "C0 d g 1.5e-15\n"
    )
    text, instances, before, after = merged(body)
    assert (before, after) == (3, 1)
    assert instances[0][1:6] == ["d", "g", "s", "gnd", "sg13_hv_nmos"]
    values = parameters(instances[0])
    assert values["m"] == "3" and values["w"] == "5u" and values["l"] == "0.45u"
    assert values["pre_layout"] == "0"
    assert float(values["ad"]) == pytest.approx(1e-12)
    assert float(values["as"]) == pytest.approx(5e-12 / 3)
    assert float(values["ps"]) == pytest.approx(25e-6 / 3)
    assert "C0 d g 1.5e-15" in text.splitlines()
    assert "ng=" not in text


def test_swapped_fingers_merge_with_their_areas_on_the_right_nodes():
    body = (
        "X0 d g s gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u\n"
        "X1 s g d gnd sg13_hv_nmos ad=3p pd=7u as=1p ps=5u w=5u l=0.45u\n"
    )
    _, instances, before, after = merged(body)
    assert (before, after) == (2, 1)
    values = parameters(instances[0])
    assert instances[0][1:5] == ["d", "g", "s", "gnd"]
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(1e-12)
    assert float(values["as"]) == pytest.approx(2.5e-12)
    assert float(values["pd"]) == pytest.approx(5e-6)
    assert float(values["ps"]) == pytest.approx(8.5e-6)


@pytest.mark.parametrize("first, second", [("5u", "4u"), ("4u", "5u")])
def test_unequal_widths_stay_apart_in_either_order(first, second):
    body = (
        f"X0 d g s gnd sg13_hv_nmos w={first} l=0.45u\n"
        f"X1 d g s gnd sg13_hv_nmos w={second} l=0.45u\n"
        f"X2 s g d gnd sg13_hv_nmos w={first} l=0.45u\n"
    )
    _, instances, before, after = merged(body)
    assert (before, after) == (3, 2)
    widths = {parameters(words)["w"]: parameters(words)["m"] for words in instances}
    assert widths == {first: "2", second: "1"}


@pytest.mark.parametrize("first, second", [("0.45u", "0.5u"), ("0.5u", "0.45u")])
def test_unequal_lengths_stay_apart_in_either_order(first, second):
    body = (
        f"X0 d g s gnd sg13_hv_nmos w=5u l={first}\n"
        f"X1 d g s gnd sg13_hv_nmos w=5u l={second}\n"
    )
    assert merged(body)[3] == 2


def test_other_nets_stay_apart():
    body = (
        "X0 d g s gnd sg13_hv_nmos w=5u l=0.45u\n"
        "X1 d s g gnd sg13_hv_nmos w=5u l=0.45u\n"
        "X2 d g s d sg13_hv_pmos w=5u l=0.45u\n"
        "X3 d g s gnd sg13_hv_pmos w=5u l=0.45u\n"
    )
    assert merged(body)[3] == 4


def test_copies_already_multiplied_add_up():
    body = (
        "X0 d g s gnd sg13_lv_nmos w=5u l=0.13u as=1p m=2\n"
        "X1 d g s gnd sg13_lv_nmos w=5u l=0.13u as=4p\n"
    )
    _, instances, _, _ = merged(body)
    values = parameters(instances[0])
    assert values["m"] == "3"
    assert float(values["as"]) == pytest.approx(2e-12)


def test_capacitors_resistors_and_other_devices_are_kept():
    body = (
        "X5 d gnd cap_cmim l=12u w=12u\n"
        "X6 d gnd cap_cmim l=12u w=12u\n"
        "X7 g s gnd rppd l=20u w=1u b=0\n"
        "Cw0 d gnd 4.66744e-14\n"
        "Cw1 g s 2e-16\n"
        "Rfloat0 net_1 0 1e15\n"
    )
    text, instances, before, after = merged(body)
    assert (before, after) == (3, 2)
    lines = text.splitlines()
    for line in ("Cw0 d gnd 4.66744e-14", "Cw1 g s 2e-16", "Rfloat0 net_1 0 1e15", ".subckt cell d g s gnd", ".ends cell"):
        assert line in lines
    assert parameters(instances[0])["m"] == "2"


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
        merge.merge(HEADER + line + FOOTER)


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
    text, _, _ = merge.merge(HEADER + body + FOOTER, schematic)
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.lower().startswith("x")}


@pytest.mark.parametrize("fingers", [FINGERS, FINGERS[::-1]])
def test_transistors_take_their_schematic_names_in_either_order(fingers):
    instances = named("".join(fingers))
    assert set(instances) == {"xa", "xb", "X5"}
    assert set(instances["xa"][:3]) == {"d", "g", "s"} and instances["xa"][1] == "g"
    assert instances["xb"] == ["g", "d", "s", "gnd"]


def test_names_leave_the_merge_itself_alone():
    body = "".join(FINGERS)
    plain, before, after = merge.merge(HEADER + body + FOOTER)
    renamed, before_named, after_named = merge.merge(HEADER + body + FOOTER, SCHEMATIC)
    assert (before, after) == (before_named, after_named) == (6, 3)
    assert plain.replace("X0 ", "xa ").replace("X4 ", "xb ") == renamed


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


def test_the_well_list_reaches_the_merged_core():
    schematic = (ROOT / "cells" / "pa_core.spice").read_text()
    fingers = []
    for index, device in enumerate(device for device in netlist.instances_of(schematic, "pa_core")
                                   if device.model in merge.MOS_MODELS):
        count = int(netlist.number(device.parameters["ng"]) * netlist.number(device.parameters["m"]))
        width = netlist.number(device.parameters["w"]) / netlist.number(device.parameters["ng"]) * 1e6
        drain, gate, source, bulk = device.nodes
        size = f"w={width:.6g}u l={device.parameters['l']}"
        fingers.append(f"X{2 * index} {drain} {gate} {source} {bulk} {device.model} {size} m={count // 2}\n")
        fingers.append(f"X{2 * index + 1} {source} {gate} {drain} {bulk} {device.model} {size} m={count - count // 2}\n")
    text, _, _ = merge.merge(".subckt pa_core g1 g2 t d nb gnd\n" + "".join(fingers) + ".ends pa_core\n", schematic)
    names = {line.split()[0] for line in text.splitlines() if line.startswith("x")}

    cells = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))]
    wells = [line.split("[")[0].split(".")[-2] for line in netlist.well_card(cells, "xpa", "pa") if ".xcore_" in line]
    assert wells and set(wells) <= names


# ============================================================================
# Command line
# ============================================================================

def test_command_line_writes_the_merged_file(tmp_path):
    source = tmp_path / "cell.spice"
    schematic = tmp_path / "schematic.spice"
    target = tmp_path / "cell_merged.spice"
    source.write_text(HEADER + "".join(FINGERS) + FOOTER)
    schematic.write_text(SCHEMATIC)
    assert merge.main(["merge", str(source), str(schematic), str(target)]) == 0
    text = target.read_text()
    assert text.splitlines()[0].startswith("* 6 devices merged into 3 instances")
    assert any(line.startswith("xa ") and line.endswith("m=4") for line in text.splitlines())


def test_command_line_refuses_a_garbled_file(tmp_path):
    source = tmp_path / "cell.spice"
    schematic = tmp_path / "schematic.spice"
    source.write_text(HEADER + "X0 d g s gnd sg13_hv_nmos w=5u l=\n" + FOOTER)
    schematic.write_text(SCHEMATIC)
    assert merge.main(["merge", str(source), str(schematic), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_line_refuses_a_missing_schematic(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEADER + "".join(FINGERS) + FOOTER)
    assert merge.main(["merge", str(source), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
