import dataclasses
import math
import os
import re
import types
from pathlib import Path

import klayout.db as db
import pytest

from cauldron_lna import layout
from cauldron_lna.layout import kit, npn, tiles, wiring
from cauldron_lna.layout.wiring import WiringError

from conftest import CARRYING_NAMES, CASES, MORE_NAMES

HBT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_hbt_mod.lib")


def with_current(array, **currents):
    return dataclasses.replace(array, current=tuple({**dict(array.current), **currents}.items()))


def probe():
    return tiles.Sheet(kit.new_layout(), "probe")


def straight(spec, width, length=10000):
    """A bar of one metal, one tap at its left end and the feed at its right end."""
    sheet = probe()
    sheet.bar("t", spec, 0, 0, length, width)
    sheet.tap("t", spec, 0, width // 2)
    sheet.route("t").feed = (spec, db.Point(length, width // 2))
    return sheet


def stacked(current=0.0):
    """A 1 um Via1 array (2 x 2 cuts) under a wide Metal2 bar, the tap on its Metal1 and the feed far along."""
    sheet = probe()
    sheet.stack("t", db.Box(0, 0, 1000, 1000), 1, 2, current)
    sheet.bar("t", kit.METAL2, 0, 0, 20000, 10000)
    sheet.tap("t", kit.METAL1, 500, 500)
    sheet.route("t").feed = (kit.METAL2, db.Point(20000, 5000))
    return sheet


def short(sheet, current):
    return [row for row in wiring.ratings(sheet.cell, sheet.route("t"), current) if not row.ok]


# RATINGS OF THE ARRAYS

@pytest.mark.parametrize("name", CARRYING_NAMES)
def test_every_bar_and_via_array_holds_its_current(design, tiled, name):
    rows = wiring.check(design[name], tiled[name])
    assert rows
    assert [row for row in rows if not row.ok] == []


def test_stated_currents_reach_the_check(design, tiled):
    rows = wiring.check(design["rl2_array"], tiled["rl2_array"])
    needed = max(row.needed for row in rows if row.unit == "um")
    assert needed == pytest.approx(1.6 / 2, rel=0.01)  # each half of the centre-fed bar carries half, at 1 mA/um


@pytest.mark.parametrize("name, currents", [
    ("rl2_array", {"a": 3.0, "b": 3.0}),
    ("q1_array", {"c": 3.2, "e": 3.25}),
    ("m3_array", {"d": 4.5, "s": 4.5}),
])
def test_tiler_sizes_from_the_current(design, name, currents):
    array = with_current(design[name], **currents)
    _, sheet = layout.tile(array)
    assert [row for row in wiring.check(array, sheet) if not row.ok] == []


def test_rppd_bar_grows_with_the_current(design):
    array = with_current(design["rl2_array"], a=3.0, b=3.0)
    _, sheet = layout.tile(array)
    pin = [box for spec, box in sheet.route("a").bars if spec == kit.METAL1][-1]
    assert min(pin.width(), pin.height()) >= 3000


def test_mos_bus_too_narrow_fails(design):
    with pytest.raises(ValueError, match="can't carry 5 mA on 'd'; widen the fingers"):
        layout.tile(with_current(design["m3_array"], d=5.0, s=5.0))


@pytest.mark.parametrize("currents", [{"b": 6.4, "c": 0.1, "e": 0.1}, {"b": 0.1, "c": 6.4, "e": 0.1},
                                      {"b": 0.1, "c": 0.1, "e": 6.4}])
def test_spines_take_the_largest_current(design, currents):
    assert npn.spine(with_current(design["q1_array"], **currents))[1] == 1600  # half of 6.4 mA each way at 2 mA/um


# Mn.e asks 240 nm beside metal wider than 0.39 um, which leaves 1.61 um for a spine between the wall's
# 125 nm and the collector pads 1.975 um from it.
def test_spine_too_wide_for_the_wall_fails(design):
    assert npn.spine(with_current(design["q1_array"], c=6.44))[1] == 1610
    with pytest.raises(ValueError, match="a spine of 1.615 um does not fit between the units' pads"):
        npn.spine(with_current(design["q1_array"], c=6.46))


@pytest.mark.parametrize("rows, share", [((2,), 0), ((8, 8), 0.5), ((7, 7, 6), 0.35), ((5, 4), 5 / 9), ((4, 5), 5 / 9),
                                         ((6, 7, 7), 0.35)])
def test_spine_share_is_the_larger_side(rows, share):
    assert npn.spine_share(types.SimpleNamespace(rows=rows, units=sum(rows))) == pytest.approx(share)


def test_kit_rule_table():
    assert kit.rule("Mn_e") == 240 and kit.rule("Mn_b") == 210
    with pytest.raises(kit.KitError, match="no usable Mn_odd"):
        kit.rule("Mn_odd")


def test_kit_rule_table_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no rule table"):
        kit.rule("Mn_e")


# JUST PAST EACH FIGURE

@pytest.mark.parametrize("spec, rating", [(kit.METAL1, 1.0), (kit.METAL2, 2.0), (kit.METAL4, 2.0)])
def test_metal_just_past_its_rating_fails(spec, rating):
    sheet = straight(spec, 1000)
    assert short(sheet, rating) == []
    assert len(short(sheet, rating * 1.005)) == 1


def test_via_array_just_past_its_rating_fails():
    sheet = stacked()
    assert wiring.count_cuts(sheet.cell, kit.VIA1, db.Box(0, 0, 1000, 1000)) == 4
    assert short(sheet, 1.6) == []
    failing = short(sheet, 1.601)
    assert len(failing) == 1 and failing[0].unit == "cuts" and failing[0].needed == 5


def test_stack_refuses_a_current_its_cuts_cannot_hold():
    with pytest.raises(ValueError, match="room for 4 via cuts .* not the 5"):
        stacked(current=1.7)


# MISSING OR GARBLED INPUT

def test_undrawn_bar_fails():
    sheet = straight(kit.METAL1, 1000)
    sheet.route("t").bars.append((kit.METAL1, db.Box(0, 5000, 1000, 6000)))
    with pytest.raises(WiringError, match="is not drawn"):
        wiring.solve(sheet.cell, sheet.route("t"))


@pytest.mark.parametrize("damage, words", [
    (lambda route: setattr(route, "feed", None), "no feed point"),
    (lambda route: route.taps.clear(), "no taps"),
    (lambda route: route.taps.append((kit.METAL1, db.Point(50000, 50000))), "on no Metal1 bar"),
    (lambda route: route.vias.append((kit.VIA2, db.Box(0, 0, 1000, 1000))), "no Via2 cut"),
    (lambda route: route.bars.append((kit.NWELL, db.Box(0, 0, 1, 1))), "no sheet resistance"),
])
def test_broken_wiring_fails(damage, words):
    sheet = straight(kit.METAL1, 1000)
    damage(sheet.route("t"))
    with pytest.raises(WiringError, match=words):
        wiring.solve(sheet.cell, sheet.route("t"))


def test_tap_cut_off_from_the_feed_fails():
    sheet = straight(kit.METAL1, 1000)
    sheet.bar("t", kit.METAL1, 0, 5000, 1000, 6000)
    sheet.tap("t", kit.METAL1, 500, 5500)
    with pytest.raises(WiringError, match="not joined to the feed"):
        wiring.solve(sheet.cell, sheet.route("t"))


@pytest.mark.parametrize("current", [-0.1, None, math.nan, "1"])
def test_garbled_current_fails(current):
    with pytest.raises(WiringError, match="not a number of at least 0"):
        wiring.ratings(straight(kit.METAL1, 1000).cell, straight(kit.METAL1, 1000).route("t"), current)


def test_terminal_without_wiring_fails(design):
    array = design["rl1_array"]
    _, sheet = layout.tile(array)
    del sheet.wiring["b"]
    with pytest.raises(WiringError, match="terminal b carries 0.2 mA but the tiler recorded no wiring"):
        wiring.check(array, sheet)


# EFFECTIVE RESISTANCE

# Hand value: four taps at 1 um steps along a 1 um Metal2 bar fed at one end, each drawing a quarter. The
# segments carry 4/4, 3/4, 2/4 and 1/4 of the current, so the taps sit 1, 1.75, 2.25 and 2.5 segments down,
# a mean of 1.875 segments of 0.103 ohm.
def test_end_fed_bar_against_hand_value():
    sheet = probe()
    sheet.bar("t", kit.METAL2, 0, 0, 4000, 1000)
    for k in range(1, 5):
        sheet.tap("t", kit.METAL2, k * 1000, 500)
    sheet.route("t").feed = (kit.METAL2, db.Point(0, 500))
    assert wiring.solve(sheet.cell, sheet.route("t")).resistance == pytest.approx(1.875 * 0.103, rel=1e-6)


def test_centre_feed_quarters_a_long_bar():
    def bar(feed):
        sheet = probe()
        sheet.bar("t", kit.METAL2, 0, 0, 100000, 1000)
        for k in range(100):
            sheet.tap("t", kit.METAL2, 500 + k * 1000, 500)
        sheet.route("t").feed = (kit.METAL2, db.Point(feed, 500))
        return wiring.solve(sheet.cell, sheet.route("t")).resistance

    whole = 0.103 * 100
    assert bar(0) == pytest.approx(whole / 3, rel=0.02)
    assert bar(50000) == pytest.approx(whole / 12, rel=0.02)


@pytest.mark.parametrize("name", ["q1_array", "q2_array"])
@pytest.mark.parametrize("terminal", ["b", "c", "e"])
def test_npn_wiring_under_a_tenth_of_r_b_plus_r_e(design, tiled, name, terminal):
    resistance = wiring.solve(tiled[name].cell, tiled[name].route(terminal)).resistance
    assert 0 < resistance < npn.wiring_limit(design[name])


def test_unit_r_b_plus_r_e_against_the_model_card():
    text = HBT_MODELS.read_text(encoding="latin-1")
    card = text[text.index(".model npn13G2_NX_vbic"):]
    card = card[:card.index(".ends")]

    def value(name):
        factor, power = re.search(rf"\+ {name} = '([\d.E+-]+)\*\(4/Nx\)\*\*([\d.]+)\*vbic_\w+'", card).groups()
        return float(factor) * 4 ** float(power)

    assert value("rbx") + value("rbi") + value("re") == pytest.approx(npn.UNIT_RB_RE, rel=0.005)


# TIGHTEST ROW AND THE SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_tightest_picks_the_least_margin_in_either_order(order):
    loose = wiring.Rating("t", "loose bar", 2.0, 0.5, "um")
    tight = wiring.Rating("t", "tight bar", 1.0, 0.9, "um")
    via = wiring.Rating("t", "via", 1, 1, "cuts")
    rows = [loose, tight, via][::order]
    assert wiring.tightest(rows, "um") is tight
    assert wiring.tightest(rows, "cuts") is via
    assert wiring.tightest([wiring.Rating("t", "idle bar", 1.0, 0.0, "um")], "um") is None


def test_ratings_command_prints_every_net(capsys):
    from cauldron_lna import cli

    assert cli.main(["ratings"]) == 0
    lines = capsys.readouterr().out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("array"))
    assert "drawn for needed" in lines[header] and "drawn against needed" in " ".join(lines[:header])
    nets = {tuple(line.split()[:2]) for line in lines[header + 1:]}
    assert {("q1_array", "b"), ("q1_array", "c"), ("q1_array", "e"), ("rl2_array", "a"), ("rb_array", "n3")} <= nets
    assert len(lines) - header - 1 == 3 + 3 + 2 + 2 + 2 + 2 + 5


@pytest.mark.parametrize("case", ["arrays_garbled.toml", "nothing.toml"])
def test_ratings_of_a_bad_description_print_only_the_error(capsys, case):
    from cauldron_lna import cli

    assert cli.main(["ratings", "--arrays", str(CASES / case)]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.startswith("cauldron-lna: ")


# MORE SIZES

@pytest.mark.parametrize("name", MORE_NAMES)
def test_more_sizes_hold_their_currents(more_sizes, tiled_more, name):
    array, sheet = more_sizes[name], tiled_more[name]
    assert [row for row in wiring.check(array, sheet) if not row.ok] == []
    if array.kind == "npn13g2":
        for terminal in ("b", "c", "e"):
            assert wiring.solve(sheet.cell, sheet.route(terminal)).resistance < npn.wiring_limit(array)
