from collections import Counter

import klayout.db as db
import pytest

from cauldron_lna import layout
from cauldron_lna.arrays import Array
from cauldron_lna.layout import kit

from conftest import ARRAY_NAMES

PCELLS = {"nmos": "nmos", "pmos": "pmos", "npn13g2": "npn13G2", "rppd": "rppd", "cmim": "cmim"}


def placed(cell):
    """How many times each kit PCell is placed in the top cell."""
    return Counter(instance.cell.basic_name() for instance in cell.each_inst())


def labels(sheet):
    found = set()
    for index in sheet.layout.layer_indexes():
        info = sheet.layout.get_info(index)
        if info.datatype == kit.LABEL:
            found |= {text.string for text in db.Texts(sheet.cell.shapes(index)).each()}
    return found


@pytest.mark.parametrize("name", ARRAY_NAMES)
def test_units_and_dummies_placed(design, tiled, name):
    array = design[name]
    counts = placed(tiled[name].cell)
    assert counts[PCELLS[array.kind]] == array.units + array.dummies
    assert counts["ptap1"] == 4
    if array.kind == "pmos":
        assert counts["ntap1"] >= 1


@pytest.mark.parametrize("name", ARRAY_NAMES)
def test_every_port_labelled_on_metal(design, tiled, name):
    assert labels(tiled[name]) == set(design[name].ports)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="no layout for device kind 'nfet'"):
        layout.tile(Array(name="odd", kind="nfet", units=1))


def test_narrow_finger_fails():
    with pytest.raises(ValueError, match="fingers of at least 1 um"):
        layout.tile(Array(name="thin", kind="nmos", units=2, finger_width=0.995, length=0.13))
