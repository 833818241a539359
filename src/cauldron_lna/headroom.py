import itertools
import math
from dataclasses import dataclass

from . import devices, paper

# RANGES
SUPPLIES = (1.14, 1.2, 1.26)  # V
TEMPERATURES = (-40.0, 27.0, 85.0)  # C
CORNER_NAMES = ("mos", "hbt", "res", "cap")

# npn13G2 model card: valid range of a unit
NPN_VBE = (0.65, 0.96)  # V
NPN_VCE_LEAST = 0.4  # V
NPN_CURRENT_MOST = 3.0  # mA a unit

# resistor segment whose corner and temperature factor scales every rppd value
SCALE_SEGMENT = (2.0, 5.0)  # um


@dataclass(frozen=True)
class Corner:
    mos: str = "tt"
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"
    vdd: float = 1.2
    temperature: float = 27.0

    def __str__(self):
        return f"mos_{self.mos} hbt_{self.hbt} res_{self.res} cap_{self.cap} {self.vdd:.2f} V {self.temperature:g} C"


def corners(supplies=SUPPLIES):
    """Every corner of the specification's ranges: each process corner of each library, supply and temperature."""
    for mos, hbt, res, cap, vdd, temperature in itertools.product(
            devices.MOS_CORNERS, devices.HBT_CORNERS, devices.RES_CORNERS, devices.CAP_CORNERS, supplies, TEMPERATURES):
        yield Corner(mos, hbt, res, cap, vdd, temperature)


@dataclass(frozen=True)
class Branches:
    """DC currents, unit counts and resistor values (at res_typ, 27 C) of the LNA's branches."""
    I_1: float  # mA, Q1's collector
    q1_units: int
    I_2: float  # mA, Q2's collector
    q2_units: int
    I_4: float  # mA, M4
    m4_units: int
    m3_units: int
    R_b: float  # ohm
    R_L1: float
    R_L2: float
    R_B1: float
    node_m: float = 0.45  # V, held by the replica of node M that sets M3's gate
    # node M's replica as a divider (R_M1 from vdd, R_M2 to vss, ohm at res_typ, 27 C) carrying the M3 replica's
    # current in mA; empty to hold node M at node_m
    divider: tuple = ()
    cg_device: str = "npn13g2"  # or nmos
    # V, least drop across a bias current source: the pMOS mirror unit (10/2 um at 3.125 uA) keeps 93 % of its
    # current with 125 mV at ss, -40 C, but only 84 % with 80 mV
    source_drop: float = 0.125

    def __post_init__(self):
        for name in ("I_1", "I_2", "I_4", "R_b", "R_L1", "R_L2", "R_B1", "node_m", "source_drop"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, not {value}")
        for name in ("q1_units", "q2_units", "m4_units", "m3_units"):
            if getattr(self, name) < 1:
                raise ValueError(f"{name} must be at least 1, not {getattr(self, name)}")
        if self.divider and (len(self.divider) != 3 or not all(math.isfinite(v) and v > 0 for v in self.divider)):
            raise ValueError(f"divider must be three positive numbers (R_M1, R_M2, mA), not {self.divider}")
        if self.cg_device not in ("npn13g2", "nmos"):
            raise ValueError(f"cg_device must be npn13g2 or nmos, not {self.cg_device!r}")
        if self.I_4 >= self.I_1:
            raise ValueError(f"M4's {self.I_4} mA leaves nothing of Q1's {self.I_1} mA for M3")

    @property
    def I_3(self):
        return self.I_1 - self.I_4


@dataclass(frozen=True)
class Check:
    name: str
    value: float  # V or mA
    least: float = -math.inf
    most: float = math.inf

    @property
    def margin(self):
        return min(self.value - self.least, self.most - self.value)

    @property
    def holds(self):
        return self.margin >= 0


def _within(value, table_values):
    return min(max(value, min(table_values)), max(table_values))


def budget(branches, corner=Corner()):
    """Node voltages and checks of every branch at one corner.

    Returns (nodes, checks): nodes maps names to volts; each check holds a value against its limits. Secondary
    terminal voltages of a table lookup (V_CE, V_DS, V_SD) are held to the table's range; the checks on those
    voltages report any excursion.
    """
    vdd, temperature = corner.vdd, corner.temperature
    scale = devices.rppd_ohm(*SCALE_SEGMENT, corner.res, temperature) / devices.rppd_ohm(*SCALE_SEGMENT, "typ", 27.0)
    R_b, R_L1, R_L2, R_B1 = (scale * value for value in (branches.R_b, branches.R_L1, branches.R_L2, branches.R_B1))
    if branches.divider:
        R_M1, R_M2, replica_ma = branches.divider
        M = (vdd / (scale * R_M1) + replica_ma * 1e-3) / (1.0 / (scale * R_M1) + 1.0 / (scale * R_M2))
    else:
        M = branches.node_m

    # CG branch: R_L1, Q2, R_b
    outp = vdd - branches.I_2 * 1e-3 * R_L1
    if branches.cg_device == "npn13g2":
        q2_trial = devices.npn_unit(branches.I_2 / branches.q2_units, corner.hbt, temperature, vce=0.9)
        X = branches.I_2 * 1e-3 * (1.0 + 1.0 / q2_trial.beta) * R_b
        q2 = devices.npn_unit(branches.I_2 / branches.q2_units, corner.hbt, temperature,
                              vce=_within(outp - X, devices.NPN_VCE))
    else:
        X = branches.I_2 * 1e-3 * R_b
        q2 = devices.nmos_unit(branches.I_2 / branches.q2_units, corner.mos, temperature, vsb=_within(X, devices.NMOS_VSB),
                               vds=_within(outp - X, devices.NMOS_VDS))
    q2_base = X + (q2.vbe if branches.cg_device == "npn13g2" else q2.vgs)

    # CS branch: R_L2, M3, node M, Q1 and M4
    outn = vdd - branches.I_3 * 1e-3 * R_L2

    def cascode(node_m):
        return devices.nmos_unit(branches.I_3 / branches.m3_units, corner.mos, temperature,
                                 vsb=_within(node_m, devices.NMOS_VSB), vds=_within(outn - node_m, devices.NMOS_VDS))

    m3 = cascode(M)
    if branches.divider:
        # M3's gate is its diode-connected replica's on the divider; M3 itself, at a higher V_DS, then needs
        # less V_GS, so node M settles above the divider
        replica = devices.nmos_unit(replica_ma, corner.mos, temperature, vsb=_within(M, devices.NMOS_VSB), vds=0.55)
        replica = devices.nmos_unit(replica_ma, corner.mos, temperature, vsb=_within(M, devices.NMOS_VSB),
                                    vds=_within(replica.vgs, devices.NMOS_VDS))
        m3_gate = M + replica.vgs
        for _ in range(3):
            M = m3_gate - m3.vgs
            m3 = cascode(M)
    else:
        m3_gate = M + m3.vgs
    q1 = devices.npn_unit(branches.I_1 / branches.q1_units, corner.hbt, temperature, vce=_within(M, devices.NPN_VCE))
    q1_base_current = branches.I_1 * 1e-3 / q1.beta
    m4 = devices.pmos_unit(branches.I_4 / branches.m4_units, corner.mos, temperature, vsd=_within(vdd - M, devices.PMOS_VSD))
    m4_gate = vdd - m4.vgs
    # the replica carries a scaled copy of R_B1, so its collector sits one base-current drop above Q1's base
    q1_replica = q1.vbe + q1_base_current * R_B1

    nodes = {"X": X, "outp": outp, "Q2 base": q2_base, "Q1 base": q1.vbe, "Q1 replica": q1_replica, "M": M,
             "M3 gate": m3_gate, "M4 gate": m4_gate, "outn": outn}
    drop = branches.source_drop
    checks = [
        # bias sources from vdd
        Check("Q2 base source", vdd - q2_base, least=drop),
        Check("M3 gate source", vdd - m3_gate, least=drop),
        Check("Q1 replica source", vdd - q1_replica, least=drop),
        # bias sink under M4's replica
        Check("M4 gate sink", m4_gate, least=drop),
        # saturation of the MOS devices
        Check("M3 V_DS", outn - M, least=m3.vdsat),
        Check("M4 V_SD", vdd - M, least=m4.vdsat),
        # npn13G2 model range
        Check("Q1 V_CE", M, least=NPN_VCE_LEAST),
        Check("Q1 V_BE", q1.vbe, *NPN_VBE),
        Check("Q1 unit current", branches.I_1 / branches.q1_units, most=NPN_CURRENT_MOST),
    ]
    if branches.cg_device == "npn13g2":
        checks += [Check("Q2 V_CE", outp - X, least=NPN_VCE_LEAST), Check("Q2 V_BE", q2.vbe, *NPN_VBE),
                   Check("Q2 unit current", branches.I_2 / branches.q2_units, most=NPN_CURRENT_MOST)]
    else:
        checks.append(Check("Q2 V_DS", outp - X, least=q2.vdsat))
    return nodes, checks


def tightest(branches, corner=Corner(), count=2):
    """Names of the checks with the least margin at one corner, least first."""
    _, checks = budget(branches, corner)
    return [check.name for check in sorted(checks, key=lambda check: check.margin)[:count]]


def worst(branches, every=None):
    """The least margin of each check over the corners, with the corner that gives it."""
    found = {}
    for corner in (every if every is not None else corners()):
        for check in budget(branches, corner)[1]:
            if check.name not in found or check.margin < found[check.name][0].margin:
                found[check.name] = (check, corner)
    return found


def failures(branches, every=None):
    """Every check that fails at its worst corner, as (check, corner), least margin first."""
    return sorted(((check, corner) for check, corner in worst(branches, every).values() if not check.holds),
                  key=lambda pair: pair[0].margin)


# WORKED EXAMPLE OF SECTION II-B

def worked_example(supply, overdrive, drain_source, transconductance, R_s):
    """The CG-CS LNA's headroom example: CG current, the most R_b + R_L1 can be, and the least F_res - 1 by (3).

    Returns (current in A, resistance sum in ohm, F_res - 1).
    """
    for name, value in (("supply", supply), ("overdrive", overdrive), ("drain_source", drain_source),
                        ("transconductance", transconductance), ("R_s", R_s)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value}")
    current = transconductance * overdrive / 2.0
    room = supply - 2.0 * drain_source
    if room <= 0:
        raise ValueError(f"two drain-source drops of {drain_source} V leave nothing of {supply} V")
    resistance_sum = room / current
    return current, resistance_sum, paper.resistor_noise_bound(R_s, resistance_sum)
