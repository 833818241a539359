import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Test the package of this tree, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

import pytest  # noqa: E402

from cauldron_lna import arrays  # noqa: E402

CASES = ROOT / "tests" / "cases"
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
