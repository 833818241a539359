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

# Least share of its designed current that a bias source may keep: the pMOS mirror unit keeps 0.92 with
# 115 mV across it at ss, -40 C, and its current falls from there to 0.82 at 75 mV (the headroom note argues
# the figure).
KEPT_LEAST = 0.92
# The kept currents and the nodes they set are solved together: each source's share k meets
# k = table(V(k)), by a secant step per source after a first step of three quarters of what the tables ask.
# Plain substitution alternates in sign (a step of -0.3 of the last at the cold corner) and, far under a
# source's knee, as at an nMOS CG design's Q2 base source with 75 mV, swings for ever. A corner that has not
# settled to KEPT_TOLERANCE in KEPT_ROUNDS fails.
KEPT_ROUNDS = 40
KEPT_TOLERANCE = 1e-3  # a tenth of a percent of a source's current, under a millivolt at its node
KEPT_RELAXATION = 0.75
KEPT_SHARES = (0.05, 1.1)  # the bounds a step may take a share to

# resistor segment whose corner and temperature factor scales every rppd value
SCALE_SEGMENT = (2.0, 5.0)  # um


class SettleError(ValueError):
    pass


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
    # least share of its current that a bias source keeps at its own voltage, corner and temperature, read
    # from the mirror tables (the headroom note argues the figure)
    kept_least: float = KEPT_LEAST

    def __post_init__(self):
        for name in ("I_1", "I_2", "I_4", "R_b", "R_L1", "R_L2", "R_B1", "node_m", "kept_least"):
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
        if self.kept_least >= 1:
            raise ValueError(f"kept_least must be under 1, not {self.kept_least}")
        if self.I_4 >= self.I_1:
            raise ValueError(f"M4's {self.I_4} mA leaves nothing of Q1's {self.I_1} mA for M3")

    @property
    def I_3(self):
        return self.I_1 - self.I_4


@dataclass(frozen=True)
class Check:
    name: str
    value: float  # V, mA, or the share of its current that a source keeps
    least: float = -math.inf
    most: float = math.inf
    unit: str = "V"  # V, mA or kept

    def amount(self, value):
        """A margin or shortfall in words."""
        if self.unit == "V":
            return f"{value * 1e3:.0f} mV"
        if self.unit == "kept":
            return f"{value * 100:.1f} % of its current"
        return f"{value:.3g} {self.unit}"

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

    Each bias source keeps the share of its current that the mirror tables give at its own voltage, corner
    and temperature; the device it feeds carries that share, which moves the node the source feeds, so the
    two are solved together.
    """
    vdd, temperature = corner.vdd, corner.temperature
    scale = devices.rppd_ohm(*SCALE_SEGMENT, corner.res, temperature) / devices.rppd_ohm(*SCALE_SEGMENT, "typ", 27.0)
    kept = {"Q2 base source": 1.0, "M3 gate source": 1.0, "Q1 replica source": 1.0, "M4 gate sink": 1.0}
    last = {}  # name: (share, residual) of the round before
    for _ in range(KEPT_ROUNDS):
        nodes = _nodes(branches, corner, kept, scale)
        feeds = {"Q2 base source": vdd - nodes["Q2 base"], "M3 gate source": vdd - nodes["M3 gate"],
                 "Q1 replica source": vdd - nodes["Q1 replica"], "M4 gate sink": nodes["M4 gate"]}
        residual = {name: _kept(name, volts, corner) - kept[name] for name, volts in feeds.items()}
        if max(abs(value) for value in residual.values()) < KEPT_TOLERANCE:
            kept = {name: kept[name] + residual[name] for name in kept}
            break
        moved = {}
        for name, share in kept.items():
            step = KEPT_RELAXATION * residual[name]
            if name in last and residual[name] != last[name][1]:
                step = -residual[name] * (share - last[name][0]) / (residual[name] - last[name][1])
            moved[name] = min(max(share + step, KEPT_SHARES[0]), KEPT_SHARES[1])
        last = {name: (kept[name], residual[name]) for name in kept}
        kept = moved
    else:
        raise SettleError(f"the bias sources' kept currents did not settle in {KEPT_ROUNDS} rounds at {corner}")
    nodes = _nodes(branches, corner, kept, scale)
    m3, m4, q1, q2 = (nodes.pop(name) for name in ("_m3", "_m4", "_q1", "_q2"))
    X, outp, outn, M = nodes["X"], nodes["outp"], nodes["outn"], nodes["M"]
    I_1, I_2 = branches.I_1 * kept["Q1 replica source"], branches.I_2 * kept["Q2 base source"]
    checks = [Check(name, kept[name], least=branches.kept_least, unit="kept") for name in kept]
    checks += [
        # saturation of the MOS devices
        Check("M3 V_DS", outn - M, least=m3.vdsat),
        Check("M4 V_SD", vdd - M, least=m4.vdsat),
        # npn13G2 model range
        Check("Q1 V_CE", M, least=NPN_VCE_LEAST),
        Check("Q1 V_BE", q1.vbe, *NPN_VBE),
        Check("Q1 unit current", I_1 / branches.q1_units, most=NPN_CURRENT_MOST, unit="mA"),
    ]
    if branches.cg_device == "npn13g2":
        checks += [Check("Q2 V_CE", outp - X, least=NPN_VCE_LEAST), Check("Q2 V_BE", q2.vbe, *NPN_VBE),
                   Check("Q2 unit current", I_2 / branches.q2_units, most=NPN_CURRENT_MOST, unit="mA")]
    else:
        checks.append(Check("Q2 V_DS", outp - X, least=q2.vdsat))
    return nodes, checks


# the mirror table that each bias source is a copy in
SOURCE_MIRRORS = {"Q2 base source": "pmirror", "M3 gate source": "pmirror", "Q1 replica source": "pmirror",
                  "M4 gate sink": "nmirror"}


def _kept(name, volts, corner):
    """The share of its current that a bias source keeps with volts across it; under the tables' least
    voltage it keeps what the table gives there, which is far under any limit."""
    return devices.mirror_ratio(SOURCE_MIRRORS[name], _within(volts, devices.MIRROR_VDS), corner.mos,
                                corner.temperature)


def _nodes(branches, corner, kept, scale):
    """Node voltages with each bias source at the share of its current in kept and the resistors scaled to
    the corner, and the unit devices at their points under the names _m3, _m4, _q1 and _q2."""
    vdd, temperature = corner.vdd, corner.temperature
    R_b, R_L1, R_L2, R_B1 = (scale * value for value in (branches.R_b, branches.R_L1, branches.R_L2, branches.R_B1))
    # Q2's and Q1's replicas set their devices' currents; M4's replica sets M4's
    I_2 = branches.I_2 * kept["Q2 base source"]
    I_1 = branches.I_1 * kept["Q1 replica source"]
    I_4 = branches.I_4 * kept["M4 gate sink"]
    I_3 = I_1 - I_4
    if I_3 <= 0:
        raise ValueError(f"M4's {I_4:.3g} mA leaves nothing of Q1's {I_1:.3g} mA for M3 at {corner}")
    if branches.divider:
        R_M1, R_M2, replica_ma = branches.divider
        replica_ma *= kept["M3 gate source"]
        M = (vdd / (scale * R_M1) + replica_ma * 1e-3) / (1.0 / (scale * R_M1) + 1.0 / (scale * R_M2))
    else:
        M = branches.node_m

    # CG branch: R_L1, Q2, R_b
    outp = vdd - I_2 * 1e-3 * R_L1
    if branches.cg_device == "npn13g2":
        q2_trial = devices.npn_unit(I_2 / branches.q2_units, corner.hbt, temperature, vce=0.9)
        X = I_2 * 1e-3 * (1.0 + 1.0 / q2_trial.beta) * R_b
        q2 = devices.npn_unit(I_2 / branches.q2_units, corner.hbt, temperature, vce=_within(outp - X, devices.NPN_VCE))
    else:
        X = I_2 * 1e-3 * R_b
        q2 = devices.nmos_unit(I_2 / branches.q2_units, corner.mos, temperature, vsb=_within(X, devices.NMOS_VSB),
                               vds=_within(outp - X, devices.NMOS_VDS))
    q2_base = X + (q2.vbe if branches.cg_device == "npn13g2" else q2.vgs)

    # CS branch: R_L2, M3, node M, Q1 and M4
    outn = vdd - I_3 * 1e-3 * R_L2

    def cascode(node_m):
        return devices.nmos_unit(I_3 / branches.m3_units, corner.mos, temperature,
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
    q1 = devices.npn_unit(I_1 / branches.q1_units, corner.hbt, temperature, vce=_within(M, devices.NPN_VCE))
    q1_base_current = I_1 * 1e-3 / q1.beta
    m4 = devices.pmos_unit(I_4 / branches.m4_units, corner.mos, temperature, vsd=_within(vdd - M, devices.PMOS_VSD))
    m4_gate = vdd - m4.vgs
    # the replica carries a scaled copy of R_B1, so its collector sits one base-current drop above Q1's base
    q1_replica = q1.vbe + q1_base_current * R_B1
    return {"X": X, "outp": outp, "Q2 base": q2_base, "Q1 base": q1.vbe, "Q1 replica": q1_replica, "M": M,
            "M3 gate": m3_gate, "M4 gate": m4_gate, "outn": outn, "_m3": m3, "_m4": m4, "_q1": q1, "_q2": q2}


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


def holds(branches, every=None, names=None):
    """Whether every check, or every one named, holds at every corner, stopping at the first that fails."""
    return all(check.holds for corner in (every if every is not None else corners())
               for check in budget(branches, corner)[1] if names is None or check.name in names)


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
