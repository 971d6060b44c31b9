# ---------------------------------------------------------------------------
# conftest.py - shared paths and fixtures of the script tests
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES   = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(SCRIPTS))


def kit_ngspice() -> Path:
    # without PDK_ROOT the kit tests fail rather than skip
    return Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def fake_kit(tmp_path) -> Path:
    """A kit folder with empty model and OSDI files, for runs on a stand-in."""
    ngspice = tmp_path / "kit" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    (ngspice / "models" / "cornerMOShv.lib").write_text("* empty\n")
    for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        (ngspice / "osdi" / name).write_text("")
    return ngspice
