import pytest

from cauldron_lna import arrays
from cauldron_lna.arrays import DescriptionError

from conftest import CASES

NMOS = {"name": "m3_array", "kind": "nmos", "finger_width": 5.0, "length": 0.13, "units": 30, "current": {"d": 1.6, "s": 1.6}}


def one(**changes):
    entry = {**NMOS, **changes}
    return {"kit": "ihp-sg13g2", "array": [{key: value for key, value in entry.items() if value is not None}]}


def test_first_cut_arrays(design):
    assert sorted(design) == sorted(["q1_array", "q2_array", "m3_array", "m4_array", "rl1_array", "rl2_array", "rb_array", "c1_array"])
    assert design["q1_array"].units == 16 and design["q2_array"].units == 2
    assert design["m3_array"].units * design["m3_array"].unit_width == pytest.approx(300)
    assert design["m4_array"].units * design["m4_array"].unit_width == pytest.approx(40)


@pytest.mark.parametrize("case, words", [
    ("arrays_nokit.toml", "kit 'nokit' is not supported"),
    ("arrays_garbled.toml", "not valid TOML"),
    ("arrays_zero_units.toml", "'units' must be a whole number of at least 1"),
    ("arrays_missing_length.toml", "missing field 'length'"),
    ("arrays_missing_current.toml", "missing field 'current'"),
    ("no_such_file.toml", "no such file"),
])
def test_bad_description_fails(case, words):
    with pytest.raises(DescriptionError, match=words):
        arrays.load(CASES / case)


@pytest.mark.parametrize("changes, words", [
    ({"units": -1}, "at least 1"),
    ({"units": 2.5}, "whole number"),
    ({"units": True}, "whole number"),
    ({"kind": "nfet"}, "unknown device kind"),
    ({"name": None}, "missing field 'name'"),
    ({"length": "0.13"}, "must be a number"),
    ({"spacing": 1.0}, "unknown field"),
    ({"finger_width": 0.145}, "below the kit's 0.15 um"),
    ({"length": 0.125}, "below the kit's 0.13 um"),
    ({"finger_width": 1.002}, "off the 5 nm grid"),
])
def test_bad_entry_fails(changes, words):
    with pytest.raises(DescriptionError, match=words):
        arrays.parse(one(**changes))


def test_limits_just_inside_pass():
    assert arrays.parse(one(finger_width=0.15, length=0.13, units=1))[0].units == 1


def test_passive_limits():
    rppd = {"name": "r", "kind": "rppd", "width": 0.5, "length": 0.5, "connection": "series", "units": 1,
            "current": {"a": 0.0, "b": 0.0}}
    cmim = {"name": "c", "kind": "cmim", "side": 75.0, "units": 1}
    assert arrays.parse({"kit": "ihp-sg13g2", "array": [rppd, cmim]})
    for entry, words in (({**rppd, "width": 0.495}, "below"), ({**rppd, "connection": "both"}, "series or parallel"),
                         ({**cmim, "side": 75.005}, "above the kit's 75 um"), ({**cmim, "side": 1.14}, "below")):
        with pytest.raises(DescriptionError, match=words):
            arrays.parse({"kit": "ihp-sg13g2", "array": [entry]})


def test_description_level_faults():
    with pytest.raises(DescriptionError, match="missing field 'kit'"):
        arrays.parse({"array": [NMOS]})
    with pytest.raises(DescriptionError, match="no \\[\\[array\\]\\]"):
        arrays.parse({"kit": "ihp-sg13g2"})
    with pytest.raises(DescriptionError, match="used twice"):
        arrays.parse({"kit": "ihp-sg13g2", "array": [NMOS, NMOS]})


@pytest.mark.parametrize("current, words", [
    (None, "missing field 'current'"),
    ({"d": 1.6}, "does not state terminal 's'"),
    ({"d": 1.6, "s": 1.6, "g": 0.1}, "names g, not a current-carrying terminal"),
    ({"d": 1.6, "s": -0.1}, "below 0"),
    ({"d": "1.6", "s": 1.6}, "must be a number"),
    (1.6, "must be a table"),
])
def test_bad_current_fails(current, words):
    with pytest.raises(DescriptionError, match=words):
        arrays.parse(one(current=current))


def test_cmim_states_no_current():
    cmim = {"name": "c", "kind": "cmim", "side": 18.2, "units": 4, "current": {"top": 0.0}}
    with pytest.raises(DescriptionError, match="unknown field"):
        arrays.parse({"kit": "ihp-sg13g2", "array": [cmim]})


def test_stated_currents(design):
    assert design["q1_array"].current_of("c") == 2.0
    assert design["rl2_array"].current_of("a") == 1.6
    assert design["c1_array"].current_of("top") == 0.0


@pytest.mark.parametrize("units, rows", [(2, (2,)), (8, (8,)), (9, (5, 4)), (16, (8, 8)), (20, (7, 7, 6))])
def test_npn_rows_of_at_most_eight(units, rows):
    npn = {"name": "q", "kind": "npn13g2", "units": units, "current": {"c": 1.0, "b": 0.01, "e": 1.01}}
    array = arrays.parse({"kit": "ihp-sg13g2", "array": [npn]})[0]
    assert array.rows == rows and array.dummies == 2 * len(rows)
