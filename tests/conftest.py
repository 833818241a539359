from pathlib import Path

import pytest

from cauldron_lna import arrays

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "arrays.toml"


@pytest.fixture(scope="session")
def design():
    return {array.name: array for array in arrays.load(DESIGN)}
