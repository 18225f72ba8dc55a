# ----------------------------------------------------------------------------
# bench.py  run folder, figures and failure handling of post scripts
# ----------------------------------------------------------------------------

import math
import os
import sys
import traceback
from pathlib import Path

from . import netlist

F0 = 2.45e9
R_SOURCE = 50.0
R_LOAD = 50.0
TOP = "xpa."
FIRST_GATES = {"first_p": TOP + "gate_p", "first_n": TOP + "gate_n"}


class BenchError(Exception):
    pass


def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise BenchError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise BenchError(f"run folder {path} does not exist")
    return path


def devices(path):
    """MOS devices of the deck that ran in path (run.sp with its cells)."""
    texts = []
    for name in ("run.sp", "cells.spice"):
        try:
            texts.append((path / name).read_text())
        except OSError as error:
            raise BenchError(f"cannot read {name}: {error}")
    found = netlist.devices_of(texts)
    if not found:
        raise BenchError("the deck holds no MOS device")
    return found


def first_inverter_groups(found):
    """The first inverter of each driver: devices gated by the first gate."""
    groups = []
    for label, node in FIRST_GATES.items():
        names = [device.name for device in found if device.gate == node]
        if not names:
            raise BenchError(f"no device is gated by {node}")
        groups.append((label, names))
    return groups


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} is {value}")
    return f"{name} = {value:.6g}"


def guard(main):
    """Run main; any error is printed and exits 1, so no figure is half made."""
    try:
        return main()
    except Exception as error:
        traceback.print_exc()
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
