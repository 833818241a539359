import os
import subprocess
import sys

from conftest import ROOT

LOAD = "from cauldron_lna.layout import kit; kit.pcell_library()"


# The kit writes each preprocessed PCell source to one fixed name in the temporary folder and deletes it, so
# before each process had a folder of its own, 6 of 16 loads started together failed.
def test_library_loads_side_by_side():
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    runs = [subprocess.Popen([sys.executable, "-c", LOAD], env=environment, stdout=subprocess.DEVNULL,
                             stderr=subprocess.PIPE, text=True) for _ in range(8)]
    failures = [run.communicate(timeout=120)[1] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, failures
