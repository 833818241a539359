import klayout.db as db
import pytest

from cauldron_lna.layout import kit, spacing

from conftest import ARRAY_NAMES, MORE_NAMES



def pair_of(spec, first, second):
    """Errors of a cell with two boxes of one metal."""
    drawing = kit.new_layout()
    cell = drawing.create_cell("probe")
    for box in (first, second):
        cell.shapes(drawing.layer(*spec)).insert(box)
    return spacing.check(cell)


@pytest.mark.parametrize("name", ARRAY_NAMES)
def test_arrays_keep_wide_metal_spaces(tiled, name):
    assert spacing.check(tiled[name].cell) == []


@pytest.mark.parametrize("name", MORE_NAMES)
def test_more_sizes_keep_wide_metal_spaces(tiled_more, name):
    assert spacing.check(tiled_more[name].cell) == []


# Mn.e: 240 nm beside metal wider than 390 nm over a run of more than 1 um; M1.e: 220 nm beside 300 nm.
@pytest.mark.parametrize("spec, space, rule", [(kit.METAL3, 240, "M3.e"), (kit.METAL1, 220, "M1.e")])
def test_wide_space_just_inside_and_just_past(spec, space, rule):
    wide, narrow = db.Box(0, 0, 2000, 2000), lambda gap: db.Box(2000 + gap, 0, 2300 + gap, 2000)
    assert (pair_of(spec, wide, narrow(space))) == []
    found = (pair_of(spec, wide, narrow(space - 5)))
    assert [name for name, _ in found] == [rule]


def test_wide_metal_on_either_side():
    wide, narrow = db.Box(0, 0, 2000, 2000), db.Box(-535, 0, -235, 2000)
    assert len((pair_of(kit.METAL2, wide, narrow))) == 1
    assert len((pair_of(kit.METAL2, narrow, wide))) == 1


def test_narrow_lines_and_short_runs_pass():
    assert (pair_of(kit.METAL2, db.Box(0, 0, 300, 5000), db.Box(510, 0, 810, 5000))) == []
    assert (pair_of(kit.METAL2, db.Box(0, 0, 2000, 2000), db.Box(2210, 1100, 2510, 2100))) == []
