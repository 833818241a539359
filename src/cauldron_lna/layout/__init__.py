from pathlib import Path

import klayout.db as db

from . import cmim, kit, mos, npn, rppd, spacing, wiring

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
    # The kit's deck, as signoff runs it, misses wide-metal spaces (Mn.e), so the tiler holds them itself.
    close = spacing.check(sheet.cell)
    if close:
        rule, pair = close[0]
        raise ValueError(f"{array.name}: {len(close)} wide-metal space errors, first {rule} at {pair}")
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
