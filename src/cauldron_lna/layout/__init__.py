from pathlib import Path

import klayout.db as db

from . import cmim, kit, mos, npn, rppd, wiring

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
    short = [row for row in wiring.check(array, sheet) if not row.ok]
    if short:
        row = short[0]
        raise ValueError(f"{array.name}: {len(short)} bar or via array short of its current, first on '{row.terminal}': "
                         f"{row.what} has {row.drawn:g} {row.unit}, needs {row.needed:g}")
    path = Path(folder) / f"{array.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Keep only the top cell's tree, so the unused PCell variants stay out of the file.
    options = db.SaveLayoutOptions()
    options.select_cell(sheet.cell.cell_index())
    layout.write(str(path), options)
    return path
