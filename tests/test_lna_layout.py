import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from cauldron_lna import cell, sizing
from cauldron_lna.arrays import Array
from cauldron_lna.layout import kit, lna, wiring

from conftest import ROOT

PCELLS = {"nmos": "nmos", "pmos": "pmos", "npn13g2": "npn13G2", "rppd": "rppd", "cmim": "cmim"}
PORTS = {"in", "outp", "outn", "iref", "vdd", "vss"}


@pytest.fixture(scope="session")
def sized():
    targets = sizing.load_targets(ROOT / "designs" / "lna.toml")
    return sizing.size(targets)[0]


@pytest.fixture(scope="session")
def found(sized):
    return cell.arrays(sized)


@pytest.fixture(scope="session")
def drawn(found):
    return lna.build(found)


def placed_pcells(top):
    """Kit PCells placed in the arrays of the lna cell, by name."""
    counts = Counter()
    for instance in top.each_inst():
        counts.update(child.cell.basic_name() for child in instance.cell.each_inst())
    return counts


def top_labels(drawn):
    found = set()
    for index in drawn.layout.layer_indexes():
        if drawn.layout.get_info(index).datatype == kit.LABEL:
            found |= {text.string for text in db.Texts(drawn.cell.shapes(index)).each()}
    return found


# PLACEMENT

def test_every_unit_and_dummy_of_the_record_is_placed(found, drawn):
    expected = Counter()
    for array in found.values():
        expected[PCELLS[array.kind]] += array.units + array.dummies
    counts = placed_pcells(drawn.cell)
    assert {name: counts[name] for name in expected} == dict(expected)
    assert counts["ptap1"] == 4 * len(found)  # a ring round every array
    assert counts["ntap1"] == sum(array.kind == "pmos" for array in found.values())


def test_each_array_placed_once_and_apart(found, drawn):
    names = Counter(instance.cell.name for instance in drawn.cell.each_inst())
    assert names == Counter(array.name for array in found.values())
    boxes = [instance.bbox() for instance in drawn.cell.each_inst()]
    for n, box in enumerate(boxes):
        for other in boxes[n + 1:]:
            assert not box.overlaps(other)


def test_ports_labelled_in_the_top_cell(drawn):
    assert set(lna.pins(drawn.layout, drawn.cell)) == PORTS
    # Q1's and Q2's inner nets are named too, without a pin, where their terminals land
    assert top_labels(drawn) == PORTS | set(lna.NAMED)


def test_unknown_device_kind_fails(found):
    odd = {**found, "q1": dataclasses.replace(found["q1"], kind="nfet")}
    with pytest.raises(lna.LayoutError, match="no layout for device kind 'nfet'"):
        lna.build(odd)


def test_role_outside_the_floorplan_fails(found):
    extra = {**found, "q9": Array(name="lna_q9", kind="npn13g2", units=1, current=(("c", 0.1), ("b", 0.0), ("e", 0.1)))}
    with pytest.raises(lna.LayoutError, match="no place for q9"):
        lna.build(extra)


# WIRING

def test_every_net_routed_with_every_landing(found, drawn):
    nets = lna.nets_of(found)
    assert set(drawn.routes) == set(nets)
    for net, terminals in nets.items():
        assert len(drawn.landings[net]) == len(terminals)
        assert len(drawn.routes[net].paths) >= 1


def test_routes_hold_their_current(drawn):
    for net, route in drawn.routes.items():
        assert route.width / 1000 * wiring.RATING[kit.METAL3] >= route.current, net
        pad = db.Box(0, 0, route.width, route.width)
        cuts = ((pad.width() - 2 * lna.VIA_IN_METAL - lna.VIA_SIZE) // (lna.VIA_SIZE + lna.VIA_SPACE) + 1) ** 2
        assert cuts * wiring.CUT_RATING >= route.current, net


def test_supply_routes_carry_the_whole_supply_current(found, drawn):
    assert drawn.routes["vdd"].current == pytest.approx(lna.supply_current(found))
    assert drawn.routes["vdd"].current > found["q1"].current_of("c")


@pytest.mark.parametrize("role", ["q1", "q2"])
@pytest.mark.parametrize("terminal", ["b", "c", "e"])
def test_npn_wiring_with_its_escape_under_a_tenth_of_r_b_plus_r_e(drawn, role, terminal):
    rows = [(wired, limit) for landing, wired, limit in drawn.joins() if (landing.role, landing.terminal) == (role, terminal)]
    assert len(rows) == 1
    wired, limit = rows[0]
    assert 0 < wiring.solve(drawn.cell, wired).resistance < limit


def test_escape_moves_the_feed_to_the_landing(drawn):
    landing, wired, _ = next(row for row in drawn.joins() if (row[0].role, row[0].terminal) == ("q1", "b"))
    assert wired.feed == (kit.METAL3, landing.point)
    assert all(bar in wired.bars for bar in landing.bars)
    # without the escape the landing is on no bar of the array's own wiring
    alone = dataclasses.replace(wired, bars=[bar for bar in wired.bars if bar not in landing.bars])
    with pytest.raises(wiring.WiringError, match="on no Metal3 bar"):
        wiring.solve(drawn.cell, alone)


def test_check_passes_the_default_design(drawn):
    lna.check(drawn)


def test_nmos_cg_record_is_laid_out(sized):
    found = cell.arrays(dataclasses.replace(sized, cg_device="nmos"))
    drawn = lna.build(found)
    nets = lna.nets_of(found)
    assert ("q2", "s") in nets["in"] and ("q2", "g") in nets["b2"]
    assert ("q2r", "g") in nets["vb2"] and "b2r" not in nets
    assert set(drawn.routes) == set(nets)


def test_q1_of_20_units_lays_out_within_its_wiring_limit():
    # The limit, a tenth of r_b + r_e, falls as Q1 grows, so a fixed-width escape that passes at 14 units
    # fails here; the plates under and over the rows keep every terminal inside it.
    targets = sizing.load_targets(ROOT / "designs" / "lna.toml")
    targets = dataclasses.replace(targets, choices={**targets.choices, "q1_least_units": 20})
    found = cell.arrays(sizing.size(targets)[0])
    assert found["q1"].units >= 20
    drawn = lna.build(found)
    lna.check(drawn)
    for landing, wired, limit in drawn.joins():
        if landing.role == "q1":
            assert wiring.solve(drawn.cell, wired).resistance < limit, landing.terminal


def test_a_trimmed_record_lays_out():
    # 50 fF loads: the cut alone leaves outp leading, and the sizer adds the trim from outp to vss
    targets = dataclasses.replace(sizing.load_targets(ROOT / "designs" / "lna.toml"), output_load=50e-15)
    sized = sizing.size(targets)[0]
    assert sized.C_trim > 0
    found = cell.arrays(sized)
    drawn = lna.build(found)
    lna.check(drawn)
    nets = lna.nets_of(found)
    assert ("ct", "top") in nets["outp"] and ("ct", "bot") in nets["vss"]
    assert set(drawn.routes) == set(nets)
