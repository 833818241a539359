import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Test the package of this tree, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

import pytest  # noqa: E402

from cauldron_lna import arrays  # noqa: E402

CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "arrays.toml"


@pytest.fixture(scope="session")
def design():
    return {array.name: array for array in arrays.load(DESIGN)}
