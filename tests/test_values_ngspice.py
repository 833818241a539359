import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cauldron_lna import netlist

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")


def simulate(folder, deck):
    """Run one ngspice deck in its own folder and return its 'name = value' lines."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert found, run.stdout[-2000:]
    return {key: float(value) for key, value in found.items()}


# A second simulation of each stated value: the typical-corner models on the schematic subcircuit.
# The netlister leaves out nothing the models hold at DC but the tiny thermal and voltage terms, so 1 %
# holds, while a factor of 2 or a series-for-parallel swap (16 times) fails.
@pytest.mark.parametrize("name", ["rl1_array", "rl2_array", "rb_array"])
def test_resistance_against_ngspice(design, tmp_path, name):
    array = design[name]
    (tmp_path / "array.spice").write_text(netlist.subcircuit(array))
    deck = (f"* {name} resistance\n.lib cornerRES.lib res_typ\n.include array.spice\n"
            f"X1 a 0 0 {name}\nV1 a 0 0.1\n"
            ".control\nop\nlet r = -0.1 / i(v1)\necho \"r = $&r\"\n.endc\n.end\n")
    assert simulate(tmp_path, deck)["r"] == pytest.approx(netlist.resistance(array), rel=0.01)


def test_capacitance_against_ngspice(design, tmp_path):
    array = design["c1_array"]
    (tmp_path / "array.spice").write_text(netlist.subcircuit(array))
    deck = ("* c1_array capacitance\n.lib cornerCAP.lib cap_typ\n.include array.spice\n"
            "X1 top 0 0 c1_array\nV1 top 0 dc 0 ac 1\n"
            ".control\nac lin 1 1meg 1meg\nlet c = mag(i(v1)) / (2 * pi * 1e6) * 1e15\necho \"c = $&c\"\n.endc\n.end\n")
    assert simulate(tmp_path, deck)["c"] == pytest.approx(netlist.capacitance(array), rel=0.01)
