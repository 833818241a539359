from pathlib import Path

import klayout.db as db

from . import cmim, kit, mos, npn, rppd

TILERS = {"nmos": mos.tile, "pmos": mos.tile, "npn13g2": npn.tile, "rppd": rppd.tile, "cmim": cmim.tile}


def tile(array):
    """The array's layout, with its top cell named after it."""
    if array.kind not in TILERS:
        raise ValueError(f"{array.name}: the tiler has no layout for device kind {array.kind!r}")
    layout = kit.new_layout()
    sheet = TILERS[array.kind](layout, array)
    return layout, sheet


def write(array, folder):
    layout, sheet = tile(array)
    path = Path(folder) / f"{array.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Keep only the top cell's tree, so the unused PCell variants stay out of the file.
    options = db.SaveLayoutOptions()
    options.select_cell(sheet.cell.cell_index())
    layout.write(str(path), options)
    return path
