from pathlib import Path

from .arrays import Array

# rppd corners (rsh_rppd of cornerRES.lib)
RPPD_SHEET = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}  # ohm per square
RESISTOR_CORNER = "res_typ"

# rppd model (resistors_mod.lib)
# The subcircuit's weff adds 6 nm to the drawn width and the r3_cmc model's xw another 6 nm.
RPPD_WIDTH_GAIN = 0.012  # um
RPPD_HEAD = 35.0  # ohm um, each contact head (rzspec / w)
RPPD_TC1 = 170e-6  # per K, body
RPPD_TC2 = 0.4e-6  # per K2, body
RPPD_HEAD_TC1 = -950e-6  # per K, heads (tc1rc)
RPPD_NOMINAL_TEMPERATURE = 27.0  # C, the default tnom of r3_cmc

# cmim at the typical corner (capacitors_mod.lib, cornerCAP.lib)
CMIM_AREA = 1.5  # fF per um2
CMIM_PERIMETER = 0.04  # fF per um

# npn13G2 as the PCell draws it
NPN_EMITTER = "Nx=1 le=0.9u we=0.07u"

GENERATOR = "cauldron-lna netlist"


def um(value):
    return f"{value:.4g}u"


def unit_resistance(array, corner=RESISTOR_CORNER, temperature=RPPD_NOMINAL_TEMPERATURE):
    """One rppd segment in ohm at a cornerRES.lib corner and a temperature in C: the body over its
    effective width, plus both heads."""
    if corner not in RPPD_SHEET:
        raise ValueError(f"unknown resistor corner {corner!r} (cornerRES.lib has {', '.join(RPPD_SHEET)})")
    rise = temperature - RPPD_NOMINAL_TEMPERATURE
    body = RPPD_SHEET[corner] * array.length / (array.width + RPPD_WIDTH_GAIN)
    head = RPPD_HEAD / array.width
    return body * (1 + rise * (RPPD_TC1 + rise * RPPD_TC2)) + 2 * head * (1 + rise * RPPD_HEAD_TC1)


def resistance(array, corner=RESISTOR_CORNER, temperature=RPPD_NOMINAL_TEMPERATURE):
    unit = unit_resistance(array, corner, temperature)
    return unit * array.units if array.connection == "series" else unit / array.units


def capacitance(array):
    """The cmim array in fF: area and edge terms of every square."""
    return array.units * (CMIM_AREA * array.side**2 + CMIM_PERIMETER * 4 * array.side)


# INVERSES, for sizing arrays to a value at res_typ or cap_typ and 27 C

def _grid(value):
    """A length on the kit's 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


def segment_ohm(width, length):
    """One rppd segment in ohm at res_typ and 27 C."""
    return RPPD_SHEET[RESISTOR_CORNER] * length / (width + RPPD_WIDTH_GAIN) + 2 * RPPD_HEAD / width


def segment_length(ohm, width):
    """The length in um, on the grid, that gives one rppd segment of width um its resistance."""
    return _grid((ohm - 2 * RPPD_HEAD / width) * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET[RESISTOR_CORNER])


def square_farad(side):
    """One cmim square in F."""
    return (CMIM_AREA * side**2 + CMIM_PERIMETER * 4 * side) * 1e-15


def square_side(farad):
    """The side in um, on the grid, of one cmim square of a capacitance in F."""
    edge = 4 * CMIM_PERIMETER
    return _grid((-edge + (edge**2 + 4 * CMIM_AREA * farad * 1e15) ** 0.5) / (2 * CMIM_AREA))


def nominal(array):
    """The array's stated value as (quantity, number, unit), or None for active devices."""
    if array.kind == "rppd":
        return ("resistance", resistance(array), "ohm")
    if array.kind == "cmim":
        return ("capacitance", capacitance(array), "fF")
    if array.kind in ("nmos", "pmos"):
        return ("gate width", array.units * array.unit_width, "um")
    return ("emitters", array.units, "npn13G2 Nx=1")


def _units(array):
    """(instance name, nodes, model, parameters) of every unit, then of every dummy."""
    kind, n = array.kind, array.units
    if kind in ("nmos", "pmos"):
        model = f"sg13_lv_{kind}"
        size = f"w={um(array.unit_width)} l={um(array.length)} ng={Array.FINGERS}"
        rail, body = ("vss", "vss") if kind == "nmos" else ("vdd", "vdd")
        units = [(f"XM{i + 1}", ("d", "g", "s", body), model, size) for i in range(n)]
        dummies = [(f"XMD{i + 1}", (rail, rail, rail, body), model, size) for i in range(array.dummies)]
    elif kind == "npn13g2":
        units = [(f"XQ{i + 1}", ("c", "b", "e", "vss"), "npn13G2", NPN_EMITTER) for i in range(n)]
        # A dummy's base is left open. Alone in a deck, ngspice's Newton iteration settles an npn13G2 with every
        # terminal on vss only below 27 C, and with its base open up to 30 C (with its emitter open up to 60 C,
        # but then the LNA at tt fell back on gmin stepping in 11 of 260 mismatch runs, against 5).
        dummies = [(f"XQD{i + 1}", ("vss", f"dummy_base{i + 1}", "vss", "vss"), "npn13G2", NPN_EMITTER)
                   for i in range(array.dummies)]
    elif kind == "rppd":
        size = f"w={um(array.width)} l={um(array.length)} b=0"
        if array.connection == "series":
            nodes = ["a", *(f"n{i + 1}" for i in range(n - 1)), "b"]
            units = [(f"XR{i + 1}", (nodes[i], nodes[i + 1], "vss"), "rppd", size) for i in range(n)]
        else:
            units = [(f"XR{i + 1}", ("a", "b", "vss"), "rppd", size) for i in range(n)]
        dummies = [(f"XRD{i + 1}", ("vss", "vss", "vss"), "rppd", size) for i in range(array.dummies)]
    elif kind == "cmim":
        size = f"w={um(array.side)} l={um(array.side)}"
        units = [(f"XC{i + 1}", ("top", "bot"), "cap_cmim", size) for i in range(n)]
        dummies = []
    else:
        raise ValueError(f"no netlist for device kind {kind!r}")
    return units, dummies


def subcircuit(array):
    units, dummies = _units(array)
    quantity, value, unit = nominal(array)
    lines = [f"* {array.name}: {array.units} {array.kind} units and {len(dummies)} dummies, {quantity} {value:.6g} {unit}",
             f".subckt {array.name} {' '.join(array.ports)}"]
    lines += [f"{name} {' '.join(nodes)} {model} {size}" for name, nodes, model, size in units]
    if dummies:
        lines.append("* dummies")
        lines += [f"{name} {' '.join(nodes)} {model} {size}" for name, nodes, model, size in dummies]
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write(array, folder, source):
    path = Path(folder) / f"{array.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* generated by {GENERATOR} from {source}; do not edit\n" + subcircuit(array))
    return path


# THE LNA
# (array role, nodes in the array's port order)
LNA_PORTS = ("in", "outp", "outn", "iref", "vdd", "vss")
LNA_INSTANCES = (
    # signal path
    ("q1", ("m", "b1", "vss", "vss")),
    ("q2", ("outp", "b2", "in", "vss")),
    ("m3", ("outn", "g3", "m", "vss")),
    ("m4", ("m", "g4", "vdd", "vdd", "vss")),
    ("rl1", ("vdd", "outp", "vss")),
    ("rl2", ("vdd", "outn", "vss")),
    ("rb", ("in", "vss", "vss")),
    # each cmim's bottom plate is on the quieter node
    ("c1", ("b1", "in", "vss")),
    ("c2", ("b2", "m", "vss")),
    ("c4", ("g4", "in", "vss")),
    ("rb1", ("vb1", "b1", "vss")),
    ("rb2", ("vb2", "b2", "vss")),
    ("rb4", ("vb4", "g4", "vss")),
    # mirrors from iref
    ("nref", ("iref", "iref", "vss", "vss")),
    ("npf", ("pg", "iref", "vss", "vss")),
    ("n4", ("vb4", "iref", "vss", "vss")),
    ("pref", ("pg", "pg", "vdd", "vdd", "vss")),
    ("pq1", ("vb1", "pg", "vdd", "vdd", "vss")),
    ("pq2", ("vb2", "pg", "vdd", "vdd", "vss")),
    ("pm3", ("g3", "pg", "vdd", "vdd", "vss")),
    # replicas
    ("q1r", ("vb1", "b1r", "vss", "vss")),
    ("rq1r", ("vb1", "b1r", "vss")),
    ("cq1r", ("vb1", "b1r", "vss")),
    ("q2r", ("vb2", "b2r", "e2r", "vss")),
    ("rq2rb", ("vb2", "b2r", "vss")),
    ("rq2re", ("e2r", "vss", "vss")),
    ("m3r", ("g3", "g3", "mr", "vss")),
    ("rm1", ("vdd", "mr", "vss")),
    ("rm2", ("mr", "vss", "vss")),
    ("m4r", ("vb4", "vb4", "vdd", "vdd", "vss")),
    # decouplers
    ("cd1", ("vb1", "vss", "vss")),
    ("cd2", ("vb2", "vss", "vss")),
    ("cg3", ("g3", "vss", "vss")),
    ("cd4", ("vb4", "vdd", "vss")),
    # output balance: the trim lowers outp's pole toward outn's
    ("ct", ("outp", "vss", "vss")),
)


def lna(found, summary):
    """The lna subcircuit and the subcircuits of its arrays (role: Array), as text, after a summary line."""
    lines = [subcircuit(array) for array in found.values()]
    lines.append(f"* lna: {summary}")
    lines.append(f".subckt lna {' '.join(LNA_PORTS)}")
    for role, nodes in LNA_INSTANCES:
        if role not in found:
            continue
        array = found[role]
        if role == "q2r" and array.kind == "nmos":
            # a MOS replica draws no gate current, so its gate is its drain
            nodes = ("vb2", "vb2", "e2r", "vss")
        if len(nodes) != len(array.ports):
            raise ValueError(f"lna: {role} has {len(nodes)} nodes for the ports {' '.join(array.ports)}")
        lines.append(f"X{role} {' '.join(nodes)} {array.name}")
    lines.append(".ends lna")
    return "\n".join(lines) + "\n"


def write_lna(found, summary, folder, source):
    path = Path(folder) / "lna.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* generated by {GENERATOR} from {source}; do not edit\n" + lna(found, summary))
    return path
