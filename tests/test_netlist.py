import re

import pytest

from cauldron_lna import netlist

# units and dummies of the first cut
COUNTS = {"q1_array": (16, 4), "q2_array": (2, 2), "m3_array": (30, 2), "m4_array": (4, 2),
          "rl1_array": (4, 2), "rl2_array": (4, 2), "rb_array": (4, 2), "c1_array": (4, 0)}


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_unit_and_dummy_counts(design, name):
    array = design[name]
    rows = instances(netlist.subcircuit(array))
    rail = {"vss", "vdd"}
    dummies = [row for row in rows if row[0][1:].rstrip("0123456789").endswith("D")]
    assert (len(rows) - len(dummies), len(dummies)) == COUNTS[name]
    open_bases = []
    for row in dummies:
        nodes = [word for word in row[1:] if "=" not in word][:-1]
        if array.kind == "npn13g2":
            open_bases.append(nodes.pop(1))
        assert set(nodes) <= rail, row
    # each npn dummy's base on a node of its own, which nothing else in the array touches
    assert len(set(open_bases)) == len(open_bases)
    others = [word for row in rows if row not in dummies for word in row[1:]]
    assert not set(open_bases) & set(others) | rail & set(open_bases)


def test_no_multiplier_and_kit_sizes(design):
    for array in design.values():
        text = netlist.subcircuit(array)
        assert not re.search(r"\bm\s*=", text)
        if array.kind == "npn13g2":
            assert all("Nx=1 le=0.9u we=0.07u" in " ".join(row) for row in instances(text))


def test_ports_in_order(design):
    header = {name: netlist.subcircuit(design[name]).splitlines()[1] for name in COUNTS}
    assert header["m4_array"] == ".subckt m4_array d g s vdd vss"
    assert header["q1_array"] == ".subckt q1_array c b e vss"
    assert header["c1_array"] == ".subckt c1_array top bot vss"


def test_series_chain(design):
    rows = instances(netlist.subcircuit(design["rb_array"]))[:4]
    assert [row[1:3] for row in rows] == [["a", "n1"], ["n1", "n2"], ["n2", "n3"], ["n3", "b"]]


# Hand values: rppd's sheet resistance of 260 ohm a square times the squares l/w, plus two contact heads of
# 35 ohm um / w each; cmim's 1.5 fF/um2 over the plate. Both leave out small terms (the 12 nm width gain, the
# plate's edge capacitance), so 2 % separates them from the netlister, and a factor of 2 fails.
@pytest.mark.parametrize("name, series", [("rl1_array", False), ("rl2_array", False), ("rb_array", True)])
def test_resistance_against_hand_value(design, name, series):
    array = design[name]
    unit = 260 * array.length / array.width + 2 * 35 / array.width
    hand = unit * array.units if series else unit / array.units
    assert netlist.resistance(array) == pytest.approx(hand, rel=0.02)


# The corners move the body alone: 234 and 286 ohm a square in cornerRES.lib against the typical 260, over
# the drawn width plus 12 nm. The bcs/wcs swap moves rb_array by 19 %, so 0.1 % tells them apart.
def test_resistance_at_best_corner(design):
    array = design["rb_array"]
    unit = 234 * array.length / (array.width + 0.012) + 2 * 35 / array.width
    assert netlist.resistance(array, "res_bcs") == pytest.approx(unit * array.units, rel=0.001)


# At 85 C the body rises by tc1 = 170e-6 and tc2 = 0.4e-6 of resistors_mod.lib over the 58 K above tnom, and
# the heads fall by tc1rc = -950e-6.
def test_resistance_at_worst_corner_hot(design):
    array = design["rl1_array"]
    body = 286 * array.length / (array.width + 0.012) * (1 + 170e-6 * 58 + 0.4e-6 * 58**2)
    heads = 2 * 35 / array.width * (1 - 950e-6 * 58)
    assert netlist.resistance(array, "res_wcs", 85) == pytest.approx((body + heads) / array.units, rel=0.001)


def test_unknown_corner_fails(design):
    with pytest.raises(ValueError, match="unknown resistor corner 'res_odd'"):
        netlist.resistance(design["rb_array"], "res_odd")


def test_first_cut_values(design):
    assert netlist.resistance(design["rl1_array"]) == pytest.approx(280, rel=0.03)
    assert netlist.resistance(design["rl2_array"]) == pytest.approx(110, rel=0.03)
    assert netlist.resistance(design["rb_array"]) == pytest.approx(1000, rel=0.03)


def test_capacitance_against_hand_value(design):
    array = design["c1_array"]
    hand = array.units * 1.5 * array.side ** 2
    assert netlist.capacitance(array) == pytest.approx(hand, rel=0.02)
    assert netlist.capacitance(array) == pytest.approx(2000, rel=0.02)


def test_stated_value_in_netlist(design):
    for name in ("rl1_array", "c1_array"):
        quantity, value, _ = netlist.nominal(design[name])
        assert f"{quantity} {value:.6g}" in netlist.subcircuit(design[name])


def test_unknown_kind_fails(design):
    odd = design["m3_array"].__class__(name="odd", kind="nfet", units=1)
    with pytest.raises(ValueError, match="no netlist for device kind"):
        netlist.subcircuit(odd)
