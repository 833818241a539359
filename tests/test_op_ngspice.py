from pathlib import Path

import pytest

from cauldron_lna import cell, headroom, predict, sizing
from cauldron_lna.headroom import Corner

from conftest import simulate

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "lna" / "sizing.json"
NETLIST = ROOT / "build" / "spice" / "lna.spice"

CORNERS = {
    "tt": Corner(),
    "cold": Corner(mos="ss", hbt="wcs", res="wcs", cap="wcs", vdd=1.14, temperature=-40.0),
}
# node in the netlist: (predict's name, the headroom module's name or None)
NODES = {"in": ("in", "X"), "outp": ("outp", "outp"), "outn": ("outn", "outn"), "xdut.m": ("m", "M"),
         "xdut.b1": ("b1", "Q1 base"), "xdut.vb1": ("vb1", "Q1 replica"), "xdut.b2": ("b2", "Q2 base"),
         "xdut.g3": ("g3", "M3 gate"), "xdut.vb4": ("vb4", "M4 gate"), "xdut.pg": ("pg", None)}
# predict carries every mirror's ratio from the mirror tables, so its nodes follow ngspice's closely
PREDICT_VOLTS = 0.003
# The headroom module takes the bias currents as designed; at the cold corner the pMOS sources give about 7 %
# less, which lowers X, node M, Q2's base and M3's gate by 7 to 12 mV. So it may read high by up to 20 mV
# at the nodes near vdd, which errs toward less room, but never more than 2 mV low there.
HEADROOM_VOLTS = 0.020
HEADROOM_LOW = 0.002

DECK = """* operating point of the sized LNA
.lib cornerMOSlv.lib mos_{corner.mos}
.lib cornerHBT.lib hbt_{corner.hbt}
.lib cornerRES.lib res_{corner.res}
.lib cornerCAP.lib cap_{corner.cap}
.temp {corner.temperature:g}
.include lna.spice
vdd vdd 0 {corner.vdd:g}
iref vdd iref {reference:g}u
xdut in outp outn iref vdd 0 lna
cblk in src 10n
rsrc src 0 50
.control
op
{prints}
.endc
.end
"""


@pytest.fixture(scope="module", params=list(CORNERS))
def simulated(request, tmp_path_factory):
    assert SIZING.is_file() and NETLIST.is_file(), "run make build first"
    sized = cell.read(SIZING)
    corner = CORNERS[request.param]
    prints = "\n".join(f"let node_{k} = v({node})\nprint node_{k}" for k, node in enumerate(NODES))
    deck = DECK.format(corner=corner, reference=sized.reference * 1e3, prints=prints)
    found = simulate(tmp_path_factory.mktemp(request.param), deck, files=(NETLIST,))
    measured = {}
    for k, node in enumerate(NODES):
        assert f"node_{k}" in found, f"ngspice printed no v({node})"
        measured[node] = found[f"node_{k}"]
    return request.param, sized, corner, measured


def test_predicted_operating_point(simulated):
    name, sized, corner, measured = simulated
    nodes = predict.operating_point(sized, corner).nodes
    for node, (ours, _) in NODES.items():
        print(f"{name} {node}: {nodes[ours]:.4f} V predicted, {measured[node]:.4f} V in ngspice")
        assert nodes[ours] == pytest.approx(measured[node], abs=PREDICT_VOLTS), node


def test_headroom_nodes(simulated):
    name, sized, corner, measured = simulated
    nodes, _ = headroom.budget(sizing.branches(sized), corner)
    for node, (_, theirs) in NODES.items():
        if theirs is None:
            continue
        print(f"{name} {node}: {nodes[theirs]:.4f} V in the headroom module, {measured[node]:.4f} V in ngspice")
        assert nodes[theirs] == pytest.approx(measured[node], abs=HEADROOM_VOLTS), node
        if theirs in ("Q2 base", "M3 gate", "Q1 replica"):
            assert nodes[theirs] >= measured[node] - HEADROOM_LOW, node
