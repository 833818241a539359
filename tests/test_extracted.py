import os
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT, extracted_lna

from cauldron_lna import extracted
from cauldron_lna.layout import kit

GDS = ROOT / "build" / "gds" / "lna.gds"
NETLIST = ROOT / "build" / "extracted" / "lna.spice"
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.tech")


@pytest.fixture(scope="module")
def lna():
    """The parasitics Magic extracts from the lna layout, extracted again when the layout is newer."""
    return extracted.read(extracted_lna())


def tech_lines(path):
    """The Magic tech file's lines, each include read in its place."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "include":
            yield from tech_lines(path.parent / f"{words[1]}.tech")
        else:
            yield line


def magic_caps(metal):
    """A metal's nominal area (aF/um2) and fringe (aF/um) capacitance to substrate from the kit's Magic tech file."""
    assert TECH.is_file(), f"no Magic tech file at {TECH}"
    variant, found = None, {}
    for line in tech_lines(TECH):
        words = line.split()
        if words[:1] == ["variants"]:
            variant = "".join(words[1:])
        elif variant == "()" and words[:2] in (["defaultareacap", metal], ["defaultperimeter", metal]):
            found.setdefault(words[0], float(words[-1]))
    assert set(found) == {"defaultareacap", "defaultperimeter"}, f"{TECH}: no nominal caps of {metal}"
    return found["defaultareacap"], found["defaultperimeter"]


def read_layout():
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.cell("lna")


def drawn(top, spec, placed=False):
    """One layer of the top cell, merged: its own shapes, or with placed those of every array too."""
    index = top.layout().find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index) if placed else top.shapes(index)).merged()


def route_of(net):
    """The top cell's own Metal3 and Metal4 joined through Via3 to the net's port label: its route and landings."""
    layout, top = read_layout()
    metals = {kit.METAL3: drawn(top, kit.METAL3), kit.METAL4: drawn(top, kit.METAL4)}
    cuts = drawn(top, kit.VIA3)
    # The label stands on its landing, on the escape's own metal; the landing's stack reaches Metal3 or Metal4 there.
    points = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.LABEL:
            points += [db.Point(shape.text.x, shape.text.y) for shape in top.shapes(index).each()
                       if shape.is_text() and shape.text.string == net]
    reached = {spec: db.Region() for spec in metals}
    for spec in metals:
        for point in points:
            reached[spec] += metals[spec].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    assert any(not region.is_empty() for region in reached.values()), f"no label {net} on Metal3 or Metal4's landing"

    # grow through Via3 until nothing more joins
    while True:
        count = sum(region.count() for region in reached.values())
        reached[kit.METAL4] = metals[kit.METAL4].interacting(reached[kit.METAL4] + cuts.interacting(reached[kit.METAL3]))
        reached[kit.METAL3] = metals[kit.METAL3].interacting(reached[kit.METAL3] + cuts.interacting(reached[kit.METAL4]))
        if sum(region.count() for region in reached.values()) == count:
            return reached


def hand_capacitance(shapes):
    """Area and fringe capacitance to substrate of Metal3 and Metal4 shapes, in fF."""
    total = 0.0
    for spec, metal in ((kit.METAL3, "allm3"), (kit.METAL4, "allm4")):
        area_cap, fringe_cap = magic_caps(metal)
        region = shapes[spec]
        total += region.area() * kit.DBU ** 2 * area_cap + region.perimeter() * kit.DBU * fringe_cap
    return total / 1000


# LNA

def shielded_share(net, route):
    """The share of a net's Metal3 and Metal4 route area that lies over or under any other metal."""
    _, top = read_layout()

    def everything(spec):
        return drawn(top, spec, placed=True)

    lower = everything(kit.METAL1) + everything(kit.METAL2)
    m3, m4 = route[kit.METAL3], route[kit.METAL4]
    covered = (m3 & (lower + (everything(kit.METAL4) - m4) + everything(kit.METAL5))) + \
        (m4 & (lower + (everything(kit.METAL3) - m3) + everything(kit.METAL5)))
    return covered.area() / (m3.area() + m4.area())


def test_b2_route_matches_its_extracted_capacitance_to_ground(lna):
    # b2, from C_2's top plate to Q2's base and R_B2, is mostly router wire: over 1200 um2 of Metal3 and Metal4
    # against a few um2 of array metal at its ends, so its capacitance to ground is nearly the route's. Where the
    # route lies over or under other metal (shielded_share, 0.20 in the committed layout) its area capacitance
    # goes to that net, and neighbouring routes take some fringe, which lowers Magic's figure below the bare
    # hand figure; the ends add under a tenth. So the ratio lies within 0.5 and 1.2, while a reader that kept one
    # of Magic's split halves, or counted each twice, would give about 0.35 or 1.4.
    route = route_of("b2")
    assert shielded_share("b2", route) < 0.35, "b2's route no longer runs mostly over bare substrate"
    hand = hand_capacitance(route)
    found = lna.to_ground("b2")
    assert 0.5 < found / hand < 1.2, f"b2: {found:.2f} fF extracted to ground, {hand:.2f} fF by hand"


def test_doc_figures_are_positive(lna):
    figures = extracted.doc_figures(NETLIST)
    assert list(figures) == list(extracted.DOC_NETS)
    assert all(capacitance > 0 for capacitance in figures.values()), figures


# CASES

def test_small_case_sums_each_net():
    found = extracted.read(CASES / "extracted_small.spice")
    assert found.to_ground("in") == pytest.approx(3.5)
    assert found.to_ground("out") == pytest.approx(0.25)
    assert found.coupled("in") == pytest.approx({"out": 1.0})
    assert found.coupled("out") == pytest.approx({"in": 1.0})


def test_device_capacitance_is_not_counted():
    found = extracted.read(CASES / "extracted_small.spice")
    assert found.to_ground("top") == 0.0
    assert found.coupled("top") == {}


@pytest.mark.parametrize("text, farads", [("1.23f", 1.23e-15), ("9.40043e-16", 9.40043e-16), ("0.25fF", 0.25e-15),
                                          ("600a", 600e-18), ("2p", 2e-12), ("1meg", 1e6)])
def test_values_with_units(text, farads):
    assert extracted.value(text, "here") == pytest.approx(farads)


@pytest.mark.parametrize("case, message", [("extracted_garbled_value.spice", r":4: '1.5q' is not a value"),
                                           ("extracted_garbled_element.spice", r":4: an element this reader")])
def test_garbled_line_fails(case, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read(CASES / case)


def test_missing_net_fails():
    found = extracted.read(CASES / "extracted_small.spice")
    with pytest.raises(extracted.ExtractedError, match="'outn' is not in the extracted netlist"):
        found.to_ground("outn")


def test_ground_net_fails():
    found = extracted.read(CASES / "extracted_small.spice")
    with pytest.raises(extracted.ExtractedError, match="'vss' is the ground"):
        found.to_ground("vss")


def test_missing_file_fails():
    with pytest.raises(extracted.ExtractedError, match="no such file"):
        extracted.read(CASES / "extracted_absent.spice")


def test_largest_coupling_in_either_order():
    found = extracted.read(CASES / "extracted_coupling.spice")
    assert found.largest_coupling("a") == ("c", pytest.approx(3.0))
    assert found.largest_coupling("d") == ("e", pytest.approx(3.0))


# WIRING CAPACITANCE AGAINST THE DESIGN INPUTS

SIZING = ROOT / "build" / "lna" / "sizing.json"


@pytest.fixture(scope="module")
def sized():
    from cauldron_lna import cell

    return cell.read(SIZING)


def test_each_wired_net_holds_its_design_input(lna, sized):
    for figure, (found, design) in extracted.wiring(lna, sized).items():
        print(f"{figure:10} {found:6.1f} fF extracted, {design:6.1f} fF in the design inputs")
    assert not extracted.wiring_misses(lna, sized)


@pytest.mark.parametrize("net", ["outp", "outn", "m"])
def test_an_input_just_past_the_tolerance_fails(lna, sized, net):
    import dataclasses

    key = f"{net}_wiring"
    found, design = extracted.wiring(lna, sized)[net]
    for step, misses in ((extracted.WIRING_TOLERANCE - 0.1, False), (extracted.WIRING_TOLERANCE + 0.1, True)):
        for sign in (1, -1):
            shifted = dataclasses.replace(sized, **{key: getattr(sized, key) + (found - design + sign * step) * 1e-15})
            assert any(line.startswith(net + ":") for line in extracted.wiring_misses(lna, shifted)) == misses


def test_a_bus_just_past_the_tolerance_fails(lna, sized):
    import dataclasses

    found, _ = extracted.wiring(lna, sized)["outn to m"]
    per_unit = (found + extracted.WIRING_TOLERANCE + 0.1) / sized.m3_units * 1e-15
    # outn's own input takes back what the bus gains, so that only the bus misses
    shifted = dataclasses.replace(sized, m3_bus=per_unit,
                                  outn_wiring=sized.outn_wiring - (per_unit - sized.m3_bus) * sized.m3_units)
    assert [line.split(":")[0] for line in extracted.wiring_misses(lna, shifted)] == ["outn to m"]


def test_a_wired_net_missing_from_the_netlist_fails(sized):
    small = extracted.read(CASES / "extracted_small.spice")
    with pytest.raises(extracted.ExtractedError, match="not in the extracted netlist"):
        extracted.wiring_misses(small, sized)


# NPN TERMINALS

def test_no_npn_of_the_extraction_has_its_base_on_its_emitter():
    assert extracted.base_on_emitter(extracted_lna()) == []


def test_an_npn_with_its_base_on_its_emitters_net_is_found():
    # X2's base and emitter are two pieces of vss, X4 has every terminal on vss; X3's base is open
    assert extracted.base_on_emitter(CASES / "extracted_npn_bases.spice") == ["X2", "X4"]


def test_a_garbled_npn_or_a_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="collector, base, emitter and substrate"):
        extracted.base_on_emitter(CASES / "extracted_npn_garbled.spice")
    with pytest.raises(extracted.ExtractedError, match="no such file"):
        extracted.base_on_emitter(tmp_path / "none.spice")
