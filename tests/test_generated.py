# ----------------------------------------------------------------------------
# test_generated.py  committed generated files match their generator
# ----------------------------------------------------------------------------

import contextlib
import io
from pathlib import Path

from measure import devices, netlist

ROOT = Path(__file__).resolve().parent.parent


def test_node_list_is_current():
    cells = sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert netlist.main(["netlist", "xpa", "pa"] + cells) == 0
    committed = (ROOT / "benches" / "pa_nodes.inc").read_text()
    assert output.getvalue() == committed, "run make nodes after changing the cells"


def test_well_list_is_current():
    cells = sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert netlist.main(["netlist", "--wells", "xpa", "pa"] + cells) == 0
    committed = (ROOT / "benches" / "pa_wells.inc").read_text()
    assert output.getvalue() == committed, "run make nodes after changing the cells"


def test_well_list_covers_both_detectors():
    text = (ROOT / "benches" / "pa_wells.inc").read_text()
    for side in ("p", "n"):
        for device in ("xd1", "xd2"):
            assert f"@n.xpa.xcore_{side}.{device}.nsg13_hv_pmos[ibe]" in text


def test_node_list_covers_both_stack_halves():
    text = (ROOT / "benches" / "pa_nodes.inc").read_text()
    for node in ("xpa.xcore_p.na", "xpa.xcore_n.na", "xpa.xcore_p.g3", "xpa.gate_p", "xpa.g2"):
        assert f"v({node})" in text



def test_stack_devices_are_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert devices.main(["devices", "cells/pa_core.spice", "pa_core", "xm1", "xm2", "xm3"]) == 0
    committed = (ROOT / "benches" / "pa_core_devices.inc").read_text()
    assert output.getvalue() == committed, "run make nodes after changing the cells"
