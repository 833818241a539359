import cmath
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from . import cell, devices, netlist, paper
from .headroom import Corner
from .paper import BOLTZMANN, CHARGE, SOURCE_KELVIN

GROUND = "0"
DC_BLOCK = 10e-9  # F, off-chip, as the benches
TABLE_SPAN = (0.1e9, 5.0e9)  # Hz, the first and last rows of the printed table
TABLE_BAND_POINTS = 6  # rows evenly over the design's band, both edges among them
MOS_NOISE_RATIO = 1.0  # gamma of the PSP channel noise; the model's own is 0.9 to 1.0 in moderate inversion


class PredictError(ValueError):
    pass


def table_frequencies(band):
    """The printed table's rows in Hz: the span's ends and TABLE_BAND_POINTS evenly over the design's band."""
    low, high = band
    if not TABLE_SPAN[0] <= low < high <= TABLE_SPAN[1]:
        raise PredictError(f"a band of {low:g} to {high:g} Hz is not an interval within {TABLE_SPAN[0]:g} to "
                           f"{TABLE_SPAN[1]:g} Hz")
    inside = [low + (high - low) * k / (TABLE_BAND_POINTS - 1) for k in range(TABLE_BAND_POINTS)]
    return sorted({TABLE_SPAN[0], *inside, TABLE_SPAN[1]})


# OPERATING POINT

def _within(value, axis):
    return min(max(value, min(axis)), max(axis))


@dataclass(frozen=True)
class OperatingPoint:
    """Branch currents in mA and node voltages in V, with the unit devices at their points."""
    I_1: float
    I_2: float
    I_3: float
    I_4: float
    nodes: dict
    units: dict  # role: devices.Bipolar or devices.Mosfet of one unit


def resistances(sizing, corner):
    """Every rppd array's resistance in ohm at the corner's resistor corner and temperature, by role."""
    return {role: netlist.resistance(array, f"res_{corner.res}", corner.temperature)
            for role, array in cell.arrays(sizing).items() if array.kind == "rppd"}


def operating_point(sizing, corner=Corner()):
    """The DC point that the mirrors and replicas set, read from the device tables.

    Each mirror copy takes the ratio of the mirror tables at its drain voltage. Each replica's current is
    carried to its device at the device's own terminal voltages: Q1's V_CE is node M, M4's V_SD is vdd less
    node M. The Q1 and Q2 replicas' sources also feed their devices' base currents.
    """
    vdd, T, mos = corner.vdd, corner.temperature, corner.mos
    ohm = resistances(sizing, corner)

    # mirrors: the pMOS reference diode is fed by an nMOS copy with its drain on the pMOS gate line
    gate_line = vdd - devices.mirror_vgs("pmirror", mos, T)
    feed = sizing.reference * devices.mirror_ratio("nmirror", _within(gate_line, devices.MIRROR_VDS), mos, T)
    scale = feed / sizing.reference

    def source(units, node):
        return units * cell.PMOS_MIRROR["current"] * scale * devices.mirror_ratio(
            "pmirror", _within(vdd - node, devices.MIRROR_VDS), mos, T)

    # node M's replica and M3's gate
    m3_source = source(sizing.m3_source_units, vdd - 0.25)
    for _ in range(3):
        replica_m = (vdd / ohm["rm1"] + m3_source * 1e-3) / (1 / ohm["rm1"] + 1 / ohm["rm2"])
        m3_replica = devices.nmos_unit(m3_source / sizing.m3_replica_units, mos, T, vsb=_within(replica_m, devices.NMOS_VSB),
                                       vds=0.55)
        m3_replica = devices.nmos_unit(m3_replica.current_ma, mos, T, vsb=_within(replica_m, devices.NMOS_VSB),
                                       vds=_within(m3_replica.vgs, devices.NMOS_VDS))
        gate_3 = replica_m + m3_replica.vgs
        m3_source = source(sizing.m3_source_units, gate_3)

    # Q1's replica, which also feeds Q1's base current and its own
    q1_source = source(sizing.q1_source_units, 0.85)
    q1_replica = devices.npn_unit(q1_source / sizing.q1_replica_units, corner.hbt, T, vce=0.9)
    for _ in range(3):
        unit = q1_source / (sizing.q1_replica_units * (1 + 1 / q1_replica.beta) + sizing.q1_units / q1_replica.beta)
        replica_collector = q1_replica.vbe + unit / q1_replica.beta * 1e-3 * ohm["rq1r"]
        q1_replica = devices.npn_unit(unit, corner.hbt, T, vce=_within(replica_collector, devices.NPN_VCE))
        q1_source = source(sizing.q1_source_units, replica_collector)

    # M4's replica, drawn by an nMOS copy
    m4_sink = 0.0
    m4_replica = devices.pmos_unit(sizing.m4_replica_current / sizing.m4_replica_units, mos, T, vsd=0.6)
    for _ in range(3):
        m4_sink = sizing.m4_sink_units * cell.NMOS_MIRROR["current"] * scale * devices.mirror_ratio(
            "nmirror", _within(vdd - m4_replica.vgs, devices.MIRROR_VDS), mos, T)
        m4_replica = devices.pmos_unit(m4_sink / sizing.m4_replica_units, mos, T, vsd=_within(m4_replica.vgs, devices.PMOS_VSD))

    # node M from M3's gate, with Q1 and M4 at their replicas' V_BE and V_SG
    M = replica_m
    for _ in range(4):
        vce = _within(M, devices.NPN_VCE)
        q1_unit = optimize.brentq(lambda i: devices.npn_unit(i, corner.hbt, T, vce=vce).vbe - q1_replica.vbe,
                                  q1_replica.current_ma * 0.5, q1_replica.current_ma * 1.5, xtol=1e-9)
        vsd = _within(vdd - M, devices.PMOS_VSD)
        m4_unit = optimize.brentq(lambda i: devices.pmos_unit(i, mos, T, vsd=vsd).vgs - m4_replica.vgs,
                                  m4_replica.current_ma * 0.5, m4_replica.current_ma * 1.5, xtol=1e-9)
        I_1, I_4 = q1_unit * sizing.q1_units, m4_unit * sizing.m4_units
        I_3 = I_1 - I_4
        outn = vdd - I_3 * 1e-3 * ohm["rl2"]
        m3 = devices.nmos_unit(I_3 / sizing.m3_units, mos, T, vsb=_within(M, devices.NMOS_VSB),
                               vds=_within(outn - M, devices.NMOS_VDS))
        M = gate_3 - m3.vgs

    # CG branch from Q2's replica, whose source also feeds Q2's base current
    q2_source = source(sizing.q2_source_units, 0.95)
    I_2 = q2_source * sizing.q2_units / sizing.q2_replica_units
    for _ in range(3):
        if sizing.cg_device == "npn13g2":
            q2 = devices.npn_unit(I_2 / sizing.q2_units, corner.hbt, T, vce=0.9)
            unit = q2_source / (sizing.q2_replica_units * (1 + 1 / q2.beta) + sizing.q2_units / q2.beta)
            I_2 = unit * sizing.q2_units
            X = I_2 * 1e-3 * (1 + 1 / q2.beta) * ohm["rb"]
            q2_base = X + q2.vbe + unit / q2.beta * 1e-3 * ohm["rq2rb"]
        else:
            I_2 = q2_source * sizing.q2_units / sizing.q2_replica_units
            X = I_2 * 1e-3 * ohm["rb"]
            q2 = devices.nmos_unit(I_2 / sizing.q2_units, mos, T, vsb=_within(X, devices.NMOS_VSB), vds=0.8)
            q2_base = X + q2.vgs
        q2_source = source(sizing.q2_source_units, q2_base)
    outp = vdd - I_2 * 1e-3 * ohm["rl1"]
    if sizing.cg_device == "npn13g2":
        q2 = devices.npn_unit(I_2 / sizing.q2_units, corner.hbt, T, vce=_within(outp - X, devices.NPN_VCE))
        q2_replica = devices.npn_unit(q2_source / sizing.q2_replica_units, corner.hbt, T,
                                      vce=_within(q2.vbe, devices.NPN_VCE))
    else:
        q2 = devices.nmos_unit(I_2 / sizing.q2_units, mos, T, vsb=_within(X, devices.NMOS_VSB),
                               vds=_within(outp - X, devices.NMOS_VDS))
        q2_replica = devices.nmos_unit(q2_source / sizing.q2_replica_units, mos, T,
                                       vsb=_within(X, devices.NMOS_VSB), vds=_within(q2.vgs, devices.NMOS_VDS))

    q1 = devices.npn_unit(q1_unit, corner.hbt, T, vce=_within(M, devices.NPN_VCE))
    m4 = devices.pmos_unit(m4_unit, mos, T, vsd=_within(vdd - M, devices.PMOS_VSD))
    nodes = {"in": X, "outp": outp, "outn": outn, "m": M, "b1": q1.vbe, "vb1": replica_collector, "b2": q2_base,
             "g3": gate_3, "mr": replica_m, "vb4": vdd - m4_replica.vgs, "pg": gate_line}
    units = {"q1": q1, "q2": q2, "m3": m3, "m4": m4, "q1r": q1_replica, "q2r": q2_replica, "m3r": m3_replica,
             "m4r": m4_replica}
    return OperatingPoint(I_1=I_1, I_2=I_2, I_3=I_3, I_4=I_4, nodes=nodes, units=units)


# SMALL-SIGNAL CIRCUIT
# Elements: ("R", a, b, ohm, noisy), ("C", a, b, farad), ("G", a, b, c, d, siemens) for a current of
# siemens * v(c, d) from a to b through the element, and ("N", a, b, A^2/Hz) for a noise current from a to b.
# vdd and vss are both the AC ground. Each element carries the role of the array it belongs to.

@dataclass
class Circuit:
    elements: list
    kelvin: float
    junctions: dict = field(default_factory=dict)  # npn role: (intrinsic g_m in S, collector current in A)

    def add(self, role, *element):
        self.elements.append((role, element))


def _npn(circuit, role, c, b, e, unit, units):
    inner_base, inner_emitter = f"{role}.b", f"{role}.e"
    g_m, r_b, r_e = unit.g_m * units, unit.r_b / units, unit.r_e / units
    r_pi = unit.beta / g_m - r_b - (unit.beta + 1) * r_e
    if r_pi <= 0:
        raise PredictError(f"{role}: terminal g_m too high for its r_b and r_e")
    g = unit.beta / r_pi
    current = unit.current_ma * 1e-3 * units
    circuit.add(role, "R", b, inner_base, r_b, True)
    circuit.add(role, "R", inner_emitter, e, r_e, True)
    circuit.add(role, "R", inner_base, inner_emitter, r_pi, False)
    circuit.add(role, "C", inner_base, inner_emitter, unit.c_pi * units)
    circuit.add(role, "C", inner_base, c, unit.c_mu * units)
    circuit.add(role, "C", c, GROUND, unit.c_cs * units)
    circuit.add(role, "R", c, inner_emitter, 1 / (unit.g_o * units), False)
    circuit.add(role, "G", c, inner_emitter, inner_base, inner_emitter, g)
    circuit.add(role, "N", c, inner_emitter, 2 * CHARGE * current)
    circuit.add(role, "N", inner_base, inner_emitter, 2 * CHARGE * current / unit.beta)
    circuit.junctions[role] = (g, current)


def _mos(circuit, role, d, g, s, unit, units, bulk=GROUND):
    circuit.add(role, "G", d, s, g, s, unit.g_m * units)
    if unit.g_mb:
        circuit.add(role, "G", d, s, bulk, s, unit.g_mb * units)
    circuit.add(role, "R", d, s, 1 / (unit.g_ds * units), False)
    circuit.add(role, "C", g, s, unit.c_gs * units)
    circuit.add(role, "C", g, d, unit.c_gd * units)
    circuit.add(role, "C", d, bulk, unit.c_db * units)
    circuit.add(role, "C", s, bulk, unit.c_sb * units)
    circuit.add(role, "C", g, bulk, unit.c_gb * units)
    circuit.add(role, "N", d, s, 4 * BOLTZMANN * circuit.kelvin * MOS_NOISE_RATIO * unit.g_m * units)


# the nets whose layout capacitance the sizing record carries
WIRED_NETS = ("outp", "outn", "in", "m", "b1", "b2", "g4")


def wired(sizing):
    """Each wired net's layout capacitance in F, taken to ground."""
    return {net: getattr(sizing, f"{net}_wiring") for net in WIRED_NETS}


def small_signal(sizing, corner=Corner(), point=None, wiring=True):
    """The LNA's small-signal circuit with its source, DC block, pad and loads, at one corner; with wiring,
    also the layout's capacitance at the outputs that the sizing record carries (the schematic netlist has
    none)."""
    point = point or operating_point(sizing, corner)
    T = corner.temperature
    circuit = Circuit([], T + 273.15)
    ohm = resistances(sizing, corner)
    farad = {role: devices.cmim_farad(array.side, corner.cap, T) * array.units
             for role, array in cell.arrays(sizing).items() if array.kind == "cmim"}

    # bench
    circuit.add("source", "R", "src", GROUND, sizing.source, False)
    circuit.add("block", "C", "src", "in", DC_BLOCK)
    circuit.add("pad", "C", "in", GROUND, sizing.input_load)
    circuit.add("load", "C", "outp", GROUND, sizing.output_load)
    circuit.add("load", "C", "outn", GROUND, sizing.output_load)
    if wiring:
        for net, capacitance in wired(sizing).items():
            circuit.add("wiring", "C", net, GROUND, capacitance)
        circuit.add("wiring", "C", "outn", "m", sizing.m3_bus * sizing.m3_units)

    # resistors
    for role, a, b in (("rl1", "outp", GROUND), ("rl2", "outn", GROUND), ("rb", "in", GROUND),
                       ("rb1", "vb1", "b1"), ("rb2", "vb2", "b2"), ("rb4", "vb4", "g4"), ("rq1r", "vb1", "q1r.pin"),
                       ("rq2re", "q2r.emitter", GROUND), ("rm1", "mr", GROUND), ("rm2", "mr", GROUND)):
        circuit.add(role, "R", a, b, ohm[role], True)
    if "rq2rb" in ohm:
        circuit.add("rq2rb", "R", "vb2", "q2r.pin", ohm["rq2rb"], True)

    # capacitors
    for role, a, b in (("c1", "in", "b1"), ("c2", "m", "b2"), ("c4", "in", "g4"), ("cd1", "vb1", GROUND),
                       ("cd2", "vb2", GROUND), ("cg3", "g3", GROUND), ("cd4", "vb4", GROUND), ("cq1r", "vb1", "q1r.pin")):
        circuit.add(role, "C", a, b, farad[role])
    if "ct" in farad:
        circuit.add("ct", "C", "outp", GROUND, farad["ct"])

    # devices
    units = point.units
    _npn(circuit, "q1", "m", "b1", GROUND, units["q1"], sizing.q1_units)
    _npn(circuit, "q1r", "vb1", "q1r.pin", GROUND, units["q1r"], sizing.q1_replica_units)
    if sizing.cg_device == "npn13g2":
        _npn(circuit, "q2", "outp", "b2", "in", units["q2"], sizing.q2_units)
        _npn(circuit, "q2r", "vb2", "q2r.pin", "q2r.emitter", units["q2r"], sizing.q2_replica_units)
    else:
        _mos(circuit, "q2", "outp", "b2", "in", units["q2"], sizing.q2_units)
        _mos(circuit, "q2r", "vb2", "vb2", "q2r.emitter", units["q2r"], sizing.q2_replica_units)
    _mos(circuit, "m3", "outn", "g3", "m", units["m3"], sizing.m3_units)
    _mos(circuit, "m3r", "g3", "g3", "mr", units["m3r"], sizing.m3_replica_units)
    _mos(circuit, "m4", "m", "g4", GROUND, units["m4"], sizing.m4_units)
    _mos(circuit, "m4r", "vb4", "vb4", GROUND, units["m4r"], sizing.m4_replica_units)
    return circuit


# SOLUTION

class Solution:
    """The circuit solved at one frequency for a 1 V source behind its resistance, with the adjoint for the
    differential output."""

    def __init__(self, circuit, frequency):
        self.circuit, self.frequency = circuit, frequency
        self.omega = 2 * math.pi * frequency
        names = sorted({node for _, element in circuit.elements for node in _nodes(element)} - {GROUND})
        self.index = {name: k for k, name in enumerate(names)}
        size = len(names)
        matrix = np.zeros((size, size), dtype=complex)
        for _, element in circuit.elements:
            self._stamp(matrix, element)
        self.matrix = matrix
        drive = np.zeros(size, dtype=complex)
        # a 1 V source behind R_s is 1 / R_s into node src
        drive[self.index["src"]] = 1.0 / self._source_resistance()
        output = np.zeros(size, dtype=complex)
        output[self.index["outp"]], output[self.index["outn"]] = 1.0, -1.0
        try:
            self.voltages = np.linalg.solve(matrix, drive)
            self.adjoint = np.linalg.solve(matrix.T, output)
        except np.linalg.LinAlgError as error:
            raise PredictError(f"the small-signal circuit is singular at {frequency:g} Hz ({error})") from None

    def _source_resistance(self):
        for role, element in self.circuit.elements:
            if role == "source":
                return element[3]
        raise PredictError("the circuit has no source resistor")

    def _admittance(self, element):
        kind = element[0]
        if kind == "R":
            return 1.0 / element[3]
        if kind == "C":
            return 1j * self.omega * element[3]
        raise PredictError(f"no admittance for element kind {kind}")

    def _stamp(self, matrix, element):
        kind = element[0]
        at = self.index.get
        if kind in ("R", "C"):
            a, b, y = at(element[1]), at(element[2]), self._admittance(element)
            if a is not None:
                matrix[a, a] += y
            if b is not None:
                matrix[b, b] += y
            if a is not None and b is not None:
                matrix[a, b] -= y
                matrix[b, a] -= y
        elif kind == "G":
            a, b, c, d, g = at(element[1]), at(element[2]), at(element[3]), at(element[4]), element[5]
            for row, sign_row in ((a, 1.0), (b, -1.0)):
                if row is None:
                    continue
                if c is not None:
                    matrix[row, c] += sign_row * g
                if d is not None:
                    matrix[row, d] -= sign_row * g
        elif kind != "N":
            raise PredictError(f"unknown element kind {kind}")

    def v(self, node):
        return 0.0 if node == GROUND else self.voltages[self.index[node]]

    def current(self, role, node):
        """Current leaving node into the elements of one role."""
        total = 0.0
        for element_role, element in self.circuit.elements:
            if element_role != role:
                continue
            kind = element[0]
            if kind in ("R", "C"):
                y = self._admittance(element)
                if element[1] == node:
                    total += y * (self.v(node) - self.v(element[2]))
                if element[2] == node:
                    total += y * (self.v(node) - self.v(element[1]))
            elif kind == "G":
                flow = element[5] * (self.v(element[3]) - self.v(element[4]))
                total += flow * ((element[1] == node) - (element[2] == node))
        return total

    def noise(self):
        """Output noise density of each role in V^2/Hz, the source's under "source" at 290 K."""
        found = {}
        kelvin = self.circuit.kelvin
        for role, element in self.circuit.elements:
            kind = element[0]
            if kind == "R" and (element[4] or role == "source"):
                temperature = SOURCE_KELVIN if role == "source" else kelvin
                density = 4 * BOLTZMANN * temperature / element[3]
            elif kind == "N":
                density = element[3]
            else:
                continue
            transfer = self._z(element[1]) - self._z(element[2])
            found[role] = found.get(role, 0.0) + abs(transfer) ** 2 * density
        return found

    def _z(self, node):
        return 0.0 if node == GROUND else self.adjoint[self.index[node]]


def _nodes(element):
    kind = element[0]
    return element[1:5] if kind == "G" else element[1:3]


# FIGURES

@dataclass(frozen=True)
class Point:
    frequency: float
    outp: complex  # v(outp) / v(in)
    outn: complex  # v(outn) / v(in), formed through the balance function
    gamma: complex  # input reflection in the source's system
    noise_factor: float
    balance: complex  # signed balance error of the paths

    @property
    def outp_db(self):
        return 20 * math.log10(abs(self.outp))

    @property
    def outn_db(self):
        return 20 * math.log10(abs(self.outn))

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.outp - self.outn))

    @property
    def imbalance_db(self):
        return paper.imbalance_db(self.balance)

    @property
    def phase_error_deg(self):
        """Departure of outp against outn from 180 degrees."""
        return math.degrees(cmath.phase(-self.outp / self.outn))

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def s11_db(self):
        return 20 * math.log10(abs(self.gamma))


def paths(solution):
    """The arguments of the balance function at the solution, complex: (Z_L1, Z_L2, y_1, y_4, 1 / G_CG).

    Q2 delivers i_d into outp, so Z_L1 = v(outp) / i_d and G_CG = i_d / v(in). M3 draws i_n from outn, and
    Q1 and M4 draw i_1 and i_4 from node M, of which i_n / (i_1 + i_4) reaches M3's drain, so y_1 and y_4 are
    each device's share of i_n per volt at in, and Z_L2 = -v(outn) / i_n.
    """
    v_in = solution.v("in")
    delivered = -solution.current("q2", "outp")
    drawn = solution.current("m3", "outn")
    i_1, i_4 = solution.current("q1", "m"), solution.current("m4", "m")
    share = drawn / (i_1 + i_4)
    return (solution.v("outp") / delivered, -solution.v("outn") / drawn, share * i_1 / v_in, share * i_4 / v_in,
            v_in / delivered)


def point(solution):
    v_in = solution.v("in")
    outp = solution.v("outp") / v_in
    Z_L1, Z_L2, y_1, y_4, R_cg = paths(solution)
    error = paper.balance_error(Z_L1, Z_L2, y_1, y_4, R_cg)
    # the CS path over the CG path, from the balance error
    ratio = (2 - error) / (2 + error)
    noise = solution.noise()
    source = noise.pop("source")
    gamma = 2 * solution.v("src") - 1
    return Point(solution.frequency, outp, -outp * ratio, gamma, 1 + sum(noise.values()) / source, error)


def sweep(sizing, frequencies, corner=Corner(), wiring=True):
    circuit = small_signal(sizing, corner, wiring=wiring)
    return [point(Solution(circuit, frequency)) for frequency in frequencies]


def noise_terms(sizing, frequency, corner=Corner()):
    """F - 1 role by role at one frequency."""
    noise = Solution(small_signal(sizing, corner), frequency).noise()
    source = noise.pop("source")
    return {role: value / source for role, value in noise.items()}


# LINEARITY

def iip3_dbm(sizing, frequency=1.0e9, corner=Corner()):
    """IIP3 in dBm of available source power, from Q1's cubic term alone."""
    return circuit_iip3_dbm(small_signal(sizing, corner), frequency)


def circuit_iip3_dbm(circuit, frequency):
    """IIP3 of a circuit from the cubic term of its npn "q1".

    The junction current is I_S exp(v / V_T) with the table's g, so its cubic coefficient is g^3 / (6 I_C^2).
    Two equal tones of amplitude E at the source give an IM3 current of 3/4 a_3 |v_be|^3, which reaches the
    output through the same circuit as a current from Q1's collector to its inner emitter.
    """
    solution = Solution(circuit, frequency)
    g, current = circuit.junctions["q1"]
    a_3 = g**3 / (6 * current**2)
    v_be = solution.v("q1.b") - solution.v("q1.e")
    output = solution.v("outp") - solution.v("outn")
    transfer = solution._z("m") - solution._z("q1.e")  # per amp from Q1's collector into its inner emitter
    amplitude = math.sqrt(abs(output) / (0.75 * a_3 * abs(v_be) ** 3 * abs(transfer)))
    watts = amplitude**2 / (8 * solution._source_resistance())
    return 10 * math.log10(watts / 1e-3)
