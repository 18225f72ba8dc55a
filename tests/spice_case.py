# ----------------------------------------------------------------------------
# spice_case.py  runs a test deck of tests/cases in ngspice
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(tmp_path_factory, deck, spiceinit=None):
    """Folder in which ngspice has run tests/cases/DECK, with an optional .spiceinit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp(Path(deck).stem)
    shutil.copy(CASES / deck, folder)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder
