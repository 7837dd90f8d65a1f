import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gougeline import design, spice
from gougeline import kit as kits

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def kit():
    return kits.load("ihp-sg13g2")


@pytest.fixture
def layout(kit):
    drawing = db.Layout()
    drawing.dbu = kit.dbu
    return drawing


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def corners():
    return {corner.name: corner for corner in spice.corners(ROOT / "signoff/comparator.limits.toml")}


@pytest.fixture(scope="session")
def comparator_sizing():
    return design.load(ROOT / "design/comparator.json")


@pytest.fixture
def sizing():
    return json.loads((ROOT / "design" / "comparator.json").read_text())


@pytest.fixture
def design_file(tmp_path, sizing):
    """Writes a changed copy of design/comparator.json into tmp_path."""
    def write(change, name="design.json"):
        change(sizing)
        path = tmp_path / name
        path.write_text(json.dumps(sizing, indent=2))
        return path
    return write


@pytest.fixture
def gougeline():
    """Runs python -m gougeline from the repo root, as the Makefile does."""
    def run(*args):
        # bytecode stays out of the repo so that a run writes only where --out points
        env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
        return subprocess.run([sys.executable, "-m", "gougeline", *map(str, args)],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return run


@pytest.fixture
def nothing_written():
    def check(folder):
        folder = Path(folder)
        assert not folder.exists() or not any(folder.iterdir()), f"{folder} holds {sorted(folder.iterdir())}"
    return check


def extract(*cells):
    """signoff extract of the named cells; their netlists by cell."""
    if shutil.which("signoff") is None:
        pytest.fail(f"signoff is not on PATH, so {', '.join(cells)} can't be extracted")
    done = subprocess.run(["signoff", "extract", "signoff/comparator.toml", *cells],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {cell: ROOT / "build/extracted" / f"{cell}.spice" for cell in cells}
    for path in found.values():
        assert path.is_file(), f"signoff extract wrote no {path}"
    return found


def timing_design(path, delays_ns, resets_ns, corners=("tt",), pulse_ns=1.0, limit_ns=5.0, energies_pj=None):
    """A design file with only the predictions that the bench clocks and post scripts read:
    each mode's delay, reset and energy, the same at every corner."""
    modes = {str(mode): {"delay_ns": delays_ns[mode], "reset_ns": resets_ns[mode],
                         "energy_pj": (energies_pj or {}).get(mode, 1.0)} for mode in delays_ns}
    path.write_text(json.dumps({"predictions": {
        "receiver_pulse_ns": pulse_ns, "rows": {"decision_m1": {"limit": limit_ns}},
        "corners": {corner: {"modes": modes} for corner in corners}}}))
    return path
