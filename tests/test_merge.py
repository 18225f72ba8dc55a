# ----------------------------------------------------------------------------
# test_merge.py  known-answer tests of the finger merge
# ----------------------------------------------------------------------------

import pytest

from measure import merge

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


def test_command_line_writes_the_merged_file(tmp_path):
    source = tmp_path / "cell.spice"
    target = tmp_path / "cell_merged.spice"
    source.write_text(HEADER + "X0 d g s gnd sg13_hv_nmos w=5u l=0.45u\nX1 s g d gnd sg13_hv_nmos w=5u l=0.45u\n" + FOOTER)
    assert merge.main(["merge", str(source), str(target)]) == 0
    text = target.read_text()
    assert text.splitlines()[0].startswith("* 2 devices merged into 1 instances")
    assert "m=2" in text


def test_command_line_refuses_a_garbled_file(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEADER + "X0 d g s gnd sg13_hv_nmos w=5u l=\n" + FOOTER)
    assert merge.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
