# ----------------------------------------------------------------------------
# test_crossings.py  table of the rows at the crossings
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from crossings import table

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """
[[corner]]
name = "tt"

[[spec]]
name   = "power"
figure = "core.pout_dbm"
min    = 18
unit   = "dBm"
about  = "output power"

[[spec]]
name   = "offset"
figure = "driver.offset_mv"
min    = -5
max    = 5
unit   = "mV"

[[spec]]
name    = "linearity"
figure  = "bias_dc.trim_error_lsb"
max     = 0.25
corners = ["tt"]
reason  = "typical only"
"""

CROSSINGS = """
include = "limits.toml"

[[corner]]
name = "slow"

[[corner]]
name = "fast"
"""

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def write_corner(folder, corner, entries):
    """One corner's table.md and values.csv, entries as (label, name, value, status)."""
    spec = folder / corner / "spec"
    spec.mkdir(parents=True)
    limits = {"output power": ("at least 18", "dBm"), "offset": ("at least -5, at most 5", "mV"),
              "linearity": ("at most 0.25", "LSB")}
    lines = [HEADER]
    values = ["row,where,value,unit,netlist"]
    for label, name, value, status in entries:
        limit, unit = limits[label]
        shown = "" if value is None else value
        lines.append(f"| {label} | {limit} | {shown} | {unit} | {corner} | {shown} | {shown} | {status} |\n")
        if value is not None:
            values.append(f"{name},{corner},{value},{unit},schematic")
    (spec / "table.md").write_text("".join(lines))
    (spec / "values.csv").write_text("\n".join(values) + "\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    return tmp_path


def build(project):
    return table.table(project / "crossings.toml", project / "runs", root=project)


# ============================================================================
# Configuration
# ============================================================================

def test_corners_are_the_configuration_own():
    assert table.own_corners(ROOT / "crossings" / "crossings.toml")[:2] == \
        ["ss_cold_high_wcs", "ss_hot_high_wcs"]


def test_corners_skip_the_included_ones(project):
    assert table.own_corners(project / "crossings.toml") == ["slow", "fast"]


def test_rows_with_own_corners_are_left_out(project):
    names = [row["name"] for row in table.crossing_rows(project / "crossings.toml", project)]
    assert names == ["power", "offset"]


def test_crossing_rows_of_the_project():
    names = [row["name"] for row in table.crossing_rows(ROOT / "crossings" / "crossings.toml", ROOT)]
    for name in ("driver_duty", "core_power", "stability_nb", "bias_states"):
        assert name in names
    for name in ("trim_linearity", "driver_duty_mismatch", "main_typical"):
        assert name not in names


def test_configuration_without_corners_fails(tmp_path):
    (tmp_path / "none.toml").write_text('include = "x.toml"\n')
    with pytest.raises(table.TableError):
        table.own_corners(tmp_path / "none.toml")


def test_missing_include_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    with pytest.raises(table.TableError):
        table.crossing_rows(tmp_path / "crossings.toml", tmp_path)


# ============================================================================
# Table
# ============================================================================

def test_values_land_in_their_corner_and_misses_are_bold(project):
    write_corner(project / "runs", "slow", [
        ("output power", "power", 17.5, "missed on the schematic"),
        ("offset", "offset", -2.25, "met on the schematic"),
    ])
    write_corner(project / "runs", "fast", [
        ("output power", "power", 19.0, "met on the schematic"),
        ("offset", "offset", 7.5, "missed on the schematic"),
    ])
    text, misses = build(project)
    lines = text.splitlines()
    assert lines[0] == "| Row | Limit | Unit | slow | fast |"
    assert lines[2] == "| power | at least 18 | dBm | **17.50** | 19 |"
    assert lines[3] == "| offset | at least -5, at most 5 | mV | -2.250 | **7.500** |"
    assert misses == 2


def test_corner_order_follows_the_configuration(project):
    (project / "crossings.toml").write_text(CROSSINGS.replace('"slow"', '"other"')
                                            .replace('"fast"', '"slow"').replace('"other"', '"fast"'))
    write_corner(project / "runs", "slow", [("output power", "power", 18.5, "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 21.0, "met")])
    text, misses = build(project)
    assert text.splitlines()[2] == "| power | at least 18 | dBm | 21 | 18.50 |"
    assert misses == 0


def test_numbers_keep_four_digits():
    assert table.number(1.30048) == "1.300"
    assert table.number(-0.0123456) == "-0.01235"
    assert table.number(469.232) == "469.2"
    assert table.number(1.0) == "1"
    assert table.number(2.5e-7) == "2.500e-07"


def test_row_not_measured_shows_none_and_counts(project):
    write_corner(project / "runs", "slow", [("output power", "power", None, "not measured")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    text, misses = build(project)
    assert text.splitlines()[2] == "| power | at least 18 | dBm | **none** | 19 |"
    assert misses == 1


def test_missing_corner_fails(project):
    write_corner(project / "runs", "slow", [("output power", "power", 19.0, "met")])
    with pytest.raises(table.TableError):
        build(project)


def test_row_at_one_corner_only_fails(project):
    write_corner(project / "runs", "slow", [("output power", "power", 19.0, "met"),
                                            ("offset", "offset", 1.0, "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    with pytest.raises(table.TableError):
        build(project)


def test_garbled_value_fails(project):
    write_corner(project / "runs", "slow", [("output power", "power", "nineteen", "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    with pytest.raises(table.TableError):
        build(project)


def test_value_of_another_corner_fails(project):
    write_corner(project / "runs", "slow", [("output power", "power", 19.0, "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    values = project / "runs" / "fast" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",fast,", ",slow,"))
    with pytest.raises(table.TableError):
        build(project)


def test_garbled_status_table_fails(project):
    write_corner(project / "runs", "slow", [("output power", "power", 19.0, "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    status = project / "runs" / "fast" / "spec" / "table.md"
    status.write_text(status.read_text().replace("| Status |", "| State |"))
    with pytest.raises(table.TableError):
        build(project)


def test_empty_status_fails(project):
    write_corner(project / "runs", "slow", [("output power", "power", 19.0, "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "")])
    with pytest.raises(table.TableError):
        build(project)


def test_command_exits_nonzero_on_a_miss(project, monkeypatch, capsys):
    write_corner(project / "runs", "slow", [("output power", "power", 17.0, "missed")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    monkeypatch.chdir(project)
    assert table.main(["table", "crossings.toml", "runs"]) == 1
    assert "**17**" in capsys.readouterr().out


def test_command_exits_zero_when_all_met(project, monkeypatch, capsys):
    write_corner(project / "runs", "slow", [("output power", "power", 18.0, "met")])
    write_corner(project / "runs", "fast", [("output power", "power", 19.0, "met")])
    monkeypatch.chdir(project)
    assert table.main(["table", "crossings.toml", "runs"]) == 0
    assert table.main(["corners", "crossings.toml"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["slow", "fast"]
