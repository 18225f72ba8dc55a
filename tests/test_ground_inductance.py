# ----------------------------------------------------------------------------
# test_ground_inductance.py  stability rows against 1 nH under Cg
# ----------------------------------------------------------------------------

import csv
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "ground_inductance.patch"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CORNER = "tt"
FOLDERS = ("cells", "benches", "measure", "signoff")


def stab_rows(project, out):
    """Rows of the stab bench at CORNER on the schematic core, by name."""
    run = subprocess.run([SIGNOFF, "sim", "signoff/pa.toml", "stab", "--corner", CORNER, "--schematic",
                          "--samples", "0", "-j", "1", "--out", str(out)],
                         cwd=project, capture_output=True, text=True)
    values = out / "spec" / "values.csv"
    assert values.exists(), run.stdout + run.stderr
    with values.open() as file:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(file)}


def copy_project(target):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, target / folder)
    return target


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return stab_rows(copy_project(folder / "project"), folder / "out")


# Only the schematic core carries the patch, since signoff simulates the
# benches on the extracted core by default.
@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    project = copy_project(folder / "project")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=project, check=True)
    assert "lcg" in (project / "cells" / "pa_core.spice").read_text()
    return stab_rows(project, folder / "out")


def test_clean_schematic_meets_the_stability_rows(clean):
    for row in ("stability_g3", "stability_nb", "stability_nb_active"):
        assert clean[row] > 0, row


def test_ground_inductance_fails_the_active_row(planted):
    assert planted["stability_nb_active"] < 0


# 1 nH leaves both on-state figures positive, with g3 held at the MIM's own
# 55 mohm at the series resonance. Should either row ever catch it, the case
# and the failure notes need a new look.
def test_on_state_rows_do_not_see_the_inductance(planted):
    assert planted["stability_g3"] > 0
    assert planted["stability_nb"] > 0
