import klayout.db as db

from . import kit

# (metal, its rule prefix in the kit's table, the rule's name)
METALS = [(kit.METAL1, "M1", "M1.e"), (kit.METAL2, "Mn", "M2.e"), (kit.METAL3, "Mn", "M3.e"), (kit.METAL4, "Mn", "M4.e"),
          (kit.METAL5, "Mn", "M5.e")]


def wide_space_errors(cell, spec, prefix):
    """Places where metal wider than the rule's width runs beside other metal closer than its space."""
    layout = cell.layout()
    space, width, run = kit.rule(f"{prefix}_e"), kit.rule(f"{prefix}_e_w"), kit.rule(f"{prefix}_e_cr")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
    wide = metal.sized(-(width // 2)).sized(width // 2)
    errors = []
    for pair in metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None).each():
        sides = (pair.first, pair.second)
        if any(not wide.interacting(db.Region(edge.bbox().enlarged(1, 1))).is_empty() for edge in sides):
            errors.append(pair)
    return errors


def check(cell):
    """Every wide-metal space error of the cell, as (rule, edge pair)."""
    found = []
    for spec, prefix, name in METALS:
        found += [(name, pair) for pair in wide_space_errors(cell, spec, prefix)]
    return found
