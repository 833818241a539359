import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Test the package of this tree, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

import pytest  # noqa: E402

from cauldron_lna import arrays  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")
DESIGN = ROOT / "designs" / "arrays.toml"
MORE_SIZES = CASES / "arrays_more_sizes.toml"

# names for parametrizing
ARRAY_NAMES = [array.name for array in arrays.load(DESIGN)]
CARRYING_NAMES = [array.name for array in arrays.load(DESIGN) if array.current]
MORE_NAMES = [array.name for array in arrays.load(MORE_SIZES)]


@pytest.fixture(scope="session")
def design():
    return {array.name: array for array in arrays.load(DESIGN)}


@pytest.fixture(scope="session")
def more_sizes():
    return {array.name: array for array in arrays.load(MORE_SIZES)}


@pytest.fixture(scope="session")
def tiled(design):
    """The top-cell sheet of every array of the design, tiled once for all tests."""
    from cauldron_lna import layout

    return {name: layout.tile(array)[1] for name, array in design.items()}


@pytest.fixture(scope="session")
def tiled_more(more_sizes):
    from cauldron_lna import layout

    return {name: layout.tile(array)[1] for name, array in more_sizes.items()}


def simulate(folder, deck, files=(), timeout=600):
    """Run one ngspice deck in its own folder, with one thread, beside copies of files; its 'name = value' lines.

    A run that exits with an error, prints an error or prints no value fails.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (KIT / ".spiceinit").is_file(), f"no kit ngspice setup at {KIT}"
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    for path in files:
        shutil.copy(path, folder / Path(path).name)
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=timeout)
    output = run.stdout[-2000:] + run.stderr[-2000:]
    assert run.returncode == 0, output
    assert "Error" not in run.stdout + run.stderr, output
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert found, output
    return {key: float(value) for key, value in found.items()}


GDS = ROOT / "build" / "gds" / "lna.gds"
EXTRACTED = ROOT / "build" / "extracted" / "lna.spice"


def extracted_lna():
    """build/extracted/lna.spice, extracted again by signoff when it is missing or older than the layout."""
    assert GDS.is_file(), f"{GDS}: no layout; run make build"
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
        assert shutil.which("signoff"), "signoff is not on PATH"
        run = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna"], cwd=ROOT, capture_output=True,
                             text=True, timeout=600)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return EXTRACTED
