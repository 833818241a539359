import math
from dataclasses import dataclass, field, replace
from typing import NamedTuple

from scipy import optimize

from . import devices, headroom, paper, predict
from .arrays import KIT, read_toml
from .cell import NMOS_MIRROR, PMOS_MIRROR, DesignError, Sizing

PREDICTED_TEMPERATURE = 27.0


class HeadroomError(DesignError):
    pass


# TARGETS

@dataclass(frozen=True)
class Targets:
    band: tuple  # Hz, low and high edge
    supply: tuple  # V, least, nominal and most
    source: float  # ohm
    output_load: float  # F
    input_load: float  # F
    current_ma: float  # budget
    reference_ua: float
    nf_goal_db: float
    gain_goal_db: float
    phase_goal_deg: float
    imbalance_goal_db: float
    s11_goal_db: float
    choices: dict = field(default_factory=dict)

    def choice(self, name):
        return self.choices[name]


SECTIONS = {
    "band": ("low", "high"),
    "supply": ("least", "nominal", "most"),
    "load": ("source", "output", "input"),
    "budget": ("current_ma", "reference_ua"),
    "goals": ("nf_db", "gain_db", "phase_error_deg", "imbalance_db", "s11_db"),
    "choices": ("q1_unit_ma", "q1_least_units", "q1_most_units", "q1_replica_units", "q2_units", "m4_share",
                "m4_unit_ma", "x_level", "outp_pole", "outp_wiring", "outn_wiring", "in_wiring", "m_wiring",
                "b1_wiring", "b2_wiring", "g4_wiring", "m3_bus", "r_b1_term", "c_1_least", "r_b1_least",
                "c_2", "c_4", "r_b2", "r_b4", "decoupler", "gate_decoupler", "replica_bypass", "node_m", "node_m_replica_share"),
}
WHOLE = ("q1_least_units", "q1_most_units", "q1_replica_units", "q2_units")
NEGATIVE = ("goals.s11_db",)  # a reflection in dB, under 0


def parse_targets(data, where="design"):
    if not isinstance(data, dict):
        raise DesignError(f"{where}: expected a table")
    if data.get("kit") != KIT:
        raise DesignError(f"{where}: 'kit' must be {KIT!r}, not {data.get('kit')!r}")
    unknown = set(data) - set(SECTIONS) - {"kit"}
    if unknown:
        raise DesignError(f"{where}: unknown section(s) {', '.join(sorted(unknown))}")
    values = {}
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{where}: missing section [{section}]")
        extra = set(table) - set(keys)
        if extra:
            raise DesignError(f"{where}: unknown key(s) {', '.join(f'{section}.{key}' for key in sorted(extra))}")
        for key in keys:
            name = f"{section}.{key}"
            if key not in table:
                raise DesignError(f"{where}: missing key {name}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{where}: {name} must be a number, not {value!r}")
            if name in NEGATIVE and value >= 0:
                raise DesignError(f"{where}: {name} must be a negative number, not {value!r}")
            if name not in NEGATIVE and value <= 0:
                raise DesignError(f"{where}: {name} must be a positive number, not {value!r}")
            if key in WHOLE and not isinstance(value, int):
                raise DesignError(f"{where}: {name} must be a whole number, not {value!r}")
            values[name] = value
    low, high = values["band.low"], values["band.high"]
    if not low < high:
        raise DesignError(f"{where}: band.low {low:g} Hz must be under band.high {high:g} Hz")
    supply = (values["supply.least"], values["supply.nominal"], values["supply.most"])
    if not supply[0] <= supply[1] <= supply[2]:
        raise DesignError(f"{where}: supply.least, supply.nominal and supply.most must rise, not {supply}")
    if values["choices.m4_share"] >= 1:
        raise DesignError(f"{where}: choices.m4_share {values['choices.m4_share']:g} leaves M3 no current")
    if values["choices.q1_least_units"] > values["choices.q1_most_units"]:
        raise DesignError(f"{where}: choices.q1_least_units is above choices.q1_most_units")
    if values["choices.node_m_replica_share"] >= values["choices.node_m"]:
        raise DesignError(f"{where}: choices.node_m_replica_share must be under choices.node_m")
    return Targets(band=(low, high), supply=supply, source=values["load.source"], output_load=values["load.output"],
                   input_load=values["load.input"], current_ma=values["budget.current_ma"],
                   reference_ua=values["budget.reference_ua"], nf_goal_db=values["goals.nf_db"],
                   gain_goal_db=values["goals.gain_db"], phase_goal_deg=values["goals.phase_error_deg"],
                   imbalance_goal_db=values["goals.imbalance_db"], s11_goal_db=values["goals.s11_db"],
                   choices={key: values[f"choices.{key}"] for key in SECTIONS["choices"]})


def load_targets(path):
    return parse_targets(read_toml(path, DesignError), str(path))


# SIZER

NMOS_CG_UNIT_MA = 0.03  # most current a unit of an nMOS CG device, so that it runs near weak inversion
BALANCE_TOLERANCE = 0.005  # most |balance error| of (8) that the sized loads leave
R_B1_STEP = 1.25
R_B1_MOST_STEPS = 12
C_1_STEPS = (1.0, 1.5, 2.0, 3.0)
M3_UNIT_RANGE = (8, 80)
HEADROOM_PENALTY_DB = 100.0
FIRST_M3_UNITS = 30
# output balance: the trim cmim from outp to vss comes in steps up to a most
TRIM_STEP = 10e-15  # F
TRIM_MOST = 200e-15  # F
# dB over the gain goal that the trim leaves at the corner of least gain, for what extraction takes there
# (0.04 to 0.6 dB between schematic and extracted runs of the first laid-out design)
GAIN_ROOM_DB = 0.5


def branches(sizing):
    """The sizing as the headroom module's branches."""
    return headroom.Branches(I_1=sizing.I_1, q1_units=sizing.q1_units, I_2=sizing.I_2, q2_units=sizing.q2_units,
                             I_4=sizing.I_4, m4_units=sizing.m4_units, m3_units=sizing.m3_units, R_b=sizing.R_b,
                             R_L1=sizing.R_L1, R_L2=sizing.R_L2, R_B1=sizing.R_B1,
                             divider=(sizing.R_M1, sizing.R_M2, sizing.m3_replica_current), cg_device=sizing.cg_device)


def headroom_failures(sizing, supplies):
    return headroom.failures(branches(sizing), list(headroom.corners(supplies)))


def cold_corner(targets):
    return headroom.Corner(mos="ss", hbt="wcs", res="wcs", cap="wcs", vdd=targets.supply[0], temperature=-40.0)


def _first(targets, q1_units, cg_device):
    """A starting point at the nominal supply, before the loop, the match and the loads are solved."""
    choose = targets.choice
    q1_unit = choose("q1_unit_ma")
    I_1 = q1_unit * q1_units
    m4_units = max(1, round(choose("m4_share") * I_1 / choose("m4_unit_ma")))
    # Q1's replica source also feeds the base currents of Q1 and the replica
    beta = devices.npn_unit(q1_unit, "typ", PREDICTED_TEMPERATURE, vce=choose("node_m")).beta
    q1_source = q1_unit * (choose("q1_replica_units") + q1_units / beta) / PMOS_MIRROR["current"]
    m4_sink = choose("m4_unit_ma") / NMOS_MIRROR["current"]
    if abs(m4_sink - round(m4_sink)) > 1e-6 or round(m4_sink) < 1:
        raise DesignError("choices.m4_unit_ma must be a whole number of mirror units")
    q2_units = choose("q2_units")
    # the plan's first cut where the loop, the match and the loads will set the value
    return Sizing(
        source=targets.source, output_load=targets.output_load, input_load=targets.input_load, vdd=targets.supply[1],
        local_loop_gain=2.5, cg_device=cg_device, cg_reason="", q1_units=q1_units, q2_units=q2_units, m3_units=30,
        m4_units=m4_units, R_b=1000.0, R_L1=280.0, R_L2=110.0, R_B1=choose("r_b1_least"), R_B2=choose("r_b2"),
        R_B4=choose("r_b4"), C_1=choose("c_1_least"), C_2=choose("c_2"), C_4=choose("c_4"),
        decoupler=choose("decoupler"), gate_decoupler=choose("gate_decoupler"),
        replica_bypass=choose("replica_bypass"), reference=targets.reference_ua * 1e-3,
        q1_replica_units=choose("q1_replica_units"), q2_replica_units=1, m3_replica_units=1, m4_replica_units=1,
        q1_source_units=round(q1_source), q2_source_units=27, m3_source_units=13, m4_sink_units=round(m4_sink),
        R_M1=8445.0, R_M2=3477.0, q1_beta=beta, C_trim=0.0, m3_bus=choose("m3_bus"),
        **{f"{net}_wiring": choose(f"{net}_wiring") for net in predict.WIRED_NETS})


def _node_m(sizing, targets):
    """M3's replica source and node M's divider for M3's current a unit."""
    choose = targets.choice
    source_units = max(1, round(sizing.I_3 / sizing.m3_units * sizing.m3_replica_units / PMOS_MIRROR["current"]))
    replica = source_units * PMOS_MIRROR["current"] * 1e-3
    parallel = choose("node_m_replica_share") / replica
    R_M1 = parallel * sizing.vdd / (choose("node_m") - choose("node_m_replica_share"))
    R_M2 = 1.0 / (1.0 / parallel - 1.0 / R_M1)
    return replace(sizing, m3_source_units=source_units, R_M1=R_M1, R_M2=R_M2)


def _cg_current(sizing, g_m2, x_level):
    """Q2's replica source units for a CG transconductance, from the tables at 27 C."""
    units = sizing.q2_units
    if sizing.cg_device == "npn13g2":
        table = lambda current: devices.npn_unit(current, "typ", PREDICTED_TEMPERATURE, vce=0.9).g_m * units
        low, high = devices.NPN_CURRENTS[0], devices.NPN_CURRENTS[-1]
    else:
        table = lambda current: devices.nmos_unit(current, "tt", PREDICTED_TEMPERATURE, vsb=x_level, vds=0.8).g_m * units
        low, high = devices.MOS_CURRENTS[0], devices.MOS_CURRENTS[-1]
    if not table(low) < g_m2 < table(high):
        raise DesignError(f"{units} CG units cannot give {g_m2 * 1e3:.3g} mS within the tables")
    current = optimize.brentq(lambda i: table(i) - g_m2, low, high, xtol=1e-9)
    return max(1, round(current * sizing.q2_replica_units / PMOS_MIRROR["current"]))


def _nmos_cg_units(g_m2, x_level):
    for units in range(1, 200):
        most = devices.nmos_unit(NMOS_CG_UNIT_MA, "tt", PREDICTED_TEMPERATURE, vsb=x_level, vds=0.8).g_m * units
        if most >= g_m2:
            return units
    raise DesignError(f"no nMOS CG device of up to 200 units gives {g_m2 * 1e3:.3g} mS")


def _loads(sizing, targets, outp_pole):
    """R_b for node X's level, R_L1 for an outp pole in Hz, and R_L2 from the balance (8)."""
    choose = targets.choice
    point = predict.operating_point(sizing)
    q2 = point.units["q2"]
    if sizing.cg_device == "npn13g2":
        R_b = choose("x_level") / (sizing.I_2 * 1e-3 * (1 + 1 / q2.beta))
        outp_device = (q2.c_cs + q2.c_mu) * sizing.q2_units
    else:
        R_b = choose("x_level") / (sizing.I_2 * 1e-3)
        outp_device = (q2.c_gd + q2.c_db) * sizing.q2_units
    C_outp = targets.output_load + outp_device + choose("outp_wiring")
    R_L1 = 1.0 / (2 * math.pi * outp_pole * C_outp)
    sizing = replace(sizing, R_b=R_b, R_L1=R_L1)
    for _ in range(3):
        _, _, y_1, y_4, _ = predict.paths(predict.Solution(predict.small_signal(sizing), targets.band[0]))
        sizing = replace(sizing, R_L2=float(paper.balanced_load(sizing.R_L1, abs(y_1), abs(y_4), sizing.source)))
    return sizing


def node_m_gain(sizing, frequency, wiring=True):
    """|v(M) / v(X)| in the small-signal circuit, the local loop gain A_VM as built, with the layout's
    capacitance or as the schematic has it."""
    solution = predict.Solution(predict.small_signal(sizing, wiring=wiring), frequency)
    return abs(solution.v("m") / solution.v("in"))


def _match(sizing, targets, wiring=True):
    """Q2's current for the match (6), the units nearest the least reflection over the band, with the layout's
    capacitance at X or without it."""
    g_m2 = paper.matching_transconductance(sizing.source, sizing.local_loop_gain)
    if sizing.cg_device == "nmos":
        sizing = replace(sizing, q2_units=_nmos_cg_units(g_m2, targets.choice("x_level")))
    guess = _cg_current(sizing, g_m2, targets.choice("x_level"))
    reflections = {}
    for units in range(max(1, guess - 2), guess + 3):
        circuit = predict.small_signal(replace(sizing, q2_source_units=units), wiring=wiring)
        reflections[units] = max(abs(predict.point(predict.Solution(circuit, f)).gamma) for f in targets.band)
    return replace(sizing, q2_source_units=paper.least(reflections.items())[0])


def design(targets, q1_units, m3_units, cg_device="npn13g2", bias=None, outp_pole=None):
    """Every value for one Q1 and one M3, with the C_1 and R_B1 pair given as bias = (C_1, R_B1) or the least
    ones, and R_L1 for an outp pole in Hz or choices.outp_pole. The local loop gain is what node M then shows at
    the low band edge."""
    outp_pole = outp_pole or targets.choice("outp_pole")
    sizing = _first(targets, q1_units, cg_device)
    if bias:
        sizing = replace(sizing, C_1=bias[0], R_B1=bias[1])
    sizing = replace(sizing, m3_units=m3_units)
    for _ in range(3):
        sizing = _node_m(sizing, targets)
        sizing = _match(sizing, targets)
        sizing = _loads(sizing, targets, outp_pole)
        sizing = replace(sizing, local_loop_gain=float(node_m_gain(sizing, targets.band[0])))
    return sizing


# the specification's corners, at which the goals hold
CORNERS = {
    "tt": headroom.Corner(),
    "slow_hot": headroom.Corner(mos="ss", hbt="wcs", res="wcs", cap="wcs", vdd=1.14, temperature=85.0),
    "fast_cold": headroom.Corner(mos="ff", hbt="bcs", res="bcs", cap="bcs", vdd=1.26, temperature=-40.0),
}
# Crossings at which the gain and S11 goals also hold. The gain is least hot and at the low supply, with the
# loads at res bcs, so R_L1 low, and with fast devices: it ran 1.2 dB under slow_hot there in a design that
# the three corners passed. S11 is worst fast and cold with the passives at wcs, 0.3 to 0.7 dB over fast_cold
# on the schematic.
GAIN_CROSSINGS = {
    "slow_hot_rc_bcs": headroom.Corner(mos="ss", hbt="wcs", res="bcs", cap="bcs", vdd=1.14, temperature=85.0),
    "fast_hot": headroom.Corner(mos="ff", hbt="bcs", res="bcs", cap="bcs", vdd=1.14, temperature=85.0),
}
REFLECTION_CROSSINGS = {
    "fast_cold_rc_wcs": headroom.Corner(mos="ff", hbt="bcs", res="wcs", cap="wcs", vdd=1.26, temperature=-40.0),
}
GOAL_FREQUENCIES = 22  # from the low band edge to the high one, as the benches


class Figures(NamedTuple):
    """The predicted goals' figures at one corner, worst over the band."""
    nf_db: float  # highest NF
    gain_db: float  # least differential gain
    phase_deg: float  # largest |phase error|
    imbalance_db: float  # largest |imbalance|
    s11_db: float  # highest input reflection


def _worst(goals, figure, sign, crossings=()):
    """The corner and value of the worst figure among the corners, and among the crossings given."""
    corner, value = paper.least((name, sign * getattr(figures, figure)) for name, figures in goals.items()
                                if name in CORNERS or name in crossings)
    return corner, sign * value


def worst_noise(goals):
    """(corner, NF) of the highest NF among goal_figures' corners."""
    return _worst(goals, "nf_db", -1)


def least_gain_of(goals):
    """(corner, gain) of the lowest gain among goal_figures' corners and gain crossings."""
    return _worst(goals, "gain_db", 1, crossings=GAIN_CROSSINGS)


def worst_phase(goals):
    """(corner, degrees) of the largest phase error among goal_figures' corners."""
    return _worst(goals, "phase_deg", -1)


def worst_imbalance(goals):
    """(corner, dB) of the largest imbalance among goal_figures' corners."""
    return _worst(goals, "imbalance_db", -1)


def worst_reflection(goals):
    """(corner, dB) of the highest S11 among goal_figures' corners and S11 crossing."""
    return _worst(goals, "s11_db", -1, crossings=REFLECTION_CROSSINGS)


# Each binding goal's room under its row of the specification, against which the shortfalls of different
# goals are compared
GOAL_ROOM = {"goals.nf_db": 1.0, "goals.gain_db": 1.0, "goals.phase_error_deg": 2.0, "goals.s11_db": 1.0}


class Miss(NamedTuple):
    """A binding goal that a design's predicted figures miss."""
    goal: str  # its key in the design file
    corner: str
    value: float
    limit: float
    unit: str

    @property
    def shortfall(self):
        """How far the figure is past its goal, in the goal's unit."""
        return abs(self.value - self.limit)

    @property
    def share(self):
        """The shortfall as a share of the goal's room under its row."""
        return self.shortfall / GOAL_ROOM[self.goal]

    def __str__(self):
        return f"{self.goal} {self.limit:g} {self.unit} is not met: {self.value:.2f} {self.unit} at {self.corner}"


def misses(goals, targets):
    """The binding goals that the goal figures miss: NF, gain (its crossings too), phase error and S11, in
    that order. The imbalance is reported only."""
    found = []
    for goal, (corner, value), limit, unit, sense in (
            ("goals.nf_db", worst_noise(goals), targets.nf_goal_db, "dB", 1),
            ("goals.gain_db", least_gain_of(goals), targets.gain_goal_db, "dB", -1),
            ("goals.phase_error_deg", worst_phase(goals), targets.phase_goal_deg, "degrees", 1),
            ("goals.s11_db", worst_reflection(goals), targets.s11_goal_db, "dB", 1)):
        if sense * (value - limit) > 0:
            found.append(Miss(goal, corner, value, limit, unit))
    return found


def worst_nf_db(sizing, targets, corner=None):
    corner = corner or headroom.Corner(vdd=targets.supply[1])
    return max(point.nf_db for point in predict.sweep(sizing, targets.band, corner))


def goal_frequencies(targets):
    low, high = targets.band
    return [low + (high - low) * k / (GOAL_FREQUENCIES - 1) for k in range(GOAL_FREQUENCIES)]


def goal_figures(sizing, targets, wiring=True):
    """The worst predicted NF, gain, phase error, imbalance and S11 over the band at each of the corners and
    gain crossings, with the layout's capacitance that the design carries or, with wiring False, on the
    schematic."""
    frequencies = goal_frequencies(targets)
    found = {}
    for name, corner in {**CORNERS, **GAIN_CROSSINGS, **REFLECTION_CROSSINGS}.items():
        points = predict.sweep(sizing, frequencies, corner, wiring=wiring)
        found[name] = Figures(max(point.nf_db for point in points), min(point.gain_db for point in points),
                              max(abs(point.phase_error_deg) for point in points),
                              max(abs(point.imbalance_db) for point in points),
                              max(point.s11_db for point in points))
    return found


def bias_term(sizing, targets):
    """F - 1 that R_B1 and Q1's bias line bring at the low band edge, with res and cap at bcs."""
    corner = headroom.Corner(res="bcs", cap="bcs", vdd=targets.supply[1])
    terms = predict.noise_terms(sizing, targets.band[0], corner)
    return sum(terms.get(role, 0.0) for role in ("rb1", "rq1r", "q1r"))


def bias_pair(targets, q1_units, cg_device):
    """The least C_1, then the least R_B1, whose bias-line term meets choices.r_b1_term with room for Q1's
    replica source at every corner."""
    choose = targets.choice
    tried = []
    for step in C_1_STEPS:
        C_1 = choose("c_1_least") * step
        R_B1 = choose("r_b1_least")
        for _ in range(R_B1_MOST_STEPS):
            trial = design(targets, q1_units, FIRST_M3_UNITS, cg_device, bias=(C_1, R_B1))
            term = bias_term(trial, targets)
            tried.append((C_1, R_B1, term))
            if term <= choose("r_b1_term"):
                if headroom.holds(branches(trial), list(headroom.corners(targets.supply)), ("Q1 replica source",)):
                    return C_1, R_B1, term
                break
            R_B1 *= R_B1_STEP
    raise DesignError(f"no C_1 and R_B1 pair meets choices.r_b1_term {choose('r_b1_term'):g}: tried "
                      + ", ".join(f"{c * 1e12:.3g} pF with {r / 1e3:.3g} kOhm ({t:.3f})" for c, r, t in tried))


def optimum(targets, q1_units, cg_device, bias):
    """M3's units, and so A_VM, that minimise the predicted NF over the band, the worse of its two edges,
    among the designs that hold the headroom at the cold, low-supply corners."""
    cold = cold_corners(targets)
    found, held = {}, {}

    def nf_db(units):
        units = max(1, round(units))
        if units not in found:
            sizing = design(targets, q1_units, units, cg_device, bias)
            found[units] = sizing
            if headroom.holds(branches(sizing), cold):
                held[units] = worst_nf_db(sizing, targets)
        # a design that fails the headroom is out of the search, behind a penalty the search can compare
        return held.get(units, HEADROOM_PENALTY_DB)

    optimize.minimize_scalar(nf_db, bounds=M3_UNIT_RANGE, method="bounded", options={"xatol": 0.5})
    if held:
        best, _ = paper.least(held.items())
        for units in (best - 1, best + 1):
            if M3_UNIT_RANGE[0] <= units <= M3_UNIT_RANGE[1]:
                nf_db(units)
    if not held:
        # the design nearest to holding: the least shortfall at the cold, low-supply corners
        shortfall = {units: -min(check.margin for check, _ in headroom.failures(branches(sizing), cold))
                     for units, sizing in found.items()}
        nearest = found[paper.least(shortfall.items())[0]]
        misses = headroom.failures(branches(nearest), cold)
        raise HeadroomError(f"no M3 of {M3_UNIT_RANGE[0]} to {M3_UNIT_RANGE[1]} units holds the headroom with Q1 in "
                            f"{q1_units} units; with M3 in {nearest.m3_units} units "
                            + ", ".join(f"{check.name} misses by {check.amount(-check.margin)}" for check, _ in misses)
                            + f" at {misses[0][1]}")
    best, nf = paper.least(held.items())
    return found[best], nf


def npn_reason(targets, sizing):
    cold = cold_corner(targets)
    least = min(headroom.budget(branches(sizing), cold)[1], key=lambda check: check.margin)
    return (f"the npn13G2 CG device holds every check at {cold}, the least margin "
            f"{least.amount(least.margin)} ({least.name})")


def choose_cg_device(targets, q1_units):
    """The npn13G2 CG device where the headroom holds at the cold, low-supply corners, else an lv nMOS.

    Returns (device, reason, the C_1 and R_B1 pair with its bias-line term, (sizing, NF at tt)).
    """
    try:
        pair = bias_pair(targets, q1_units, "npn13g2")
        found = optimum(targets, q1_units, "npn13g2", pair[:2])
        return "npn13g2", npn_reason(targets, found[0]), pair, found
    except HeadroomError as error:
        pair = bias_pair(targets, q1_units, "nmos")
        return "nmos", f"the npn13G2 CG device cannot hold the headroom: {error}", pair, \
            optimum(targets, q1_units, "nmos", pair[:2])


def cold_corners(targets):
    """The cold, low-supply corners, slow MOS devices first, where the bias sources are tightest, so that a
    design that fails is found early."""
    return sorted((corner for corner in headroom.corners((targets.supply[0],)) if corner.temperature == -40.0),
                  key=lambda corner: corner.mos != "ss")


def cut_outn(targets, sizing, bias, outp_pole=None):
    """Fewer M3 units, from the NF optimum down while the headroom holds at the cold, low-supply corners,
    until the predicted phase error meets its goal. Each unit cut takes its overlap, junction and share of
    the drain bus off outn, which also raises the gain. Returns the design with the most units that meets
    the goal, else the one of least phase error, with its goal figures."""
    cold = cold_corners(targets)
    tried = {sizing.m3_units: (sizing, goal_figures(sizing, targets))}
    units = sizing.m3_units
    while worst_phase(tried[units][1])[1] > targets.phase_goal_deg and units > M3_UNIT_RANGE[0]:
        trial = design(targets, sizing.q1_units, units - 1, sizing.cg_device, bias, outp_pole)
        if not headroom.holds(branches(trial), cold):
            break
        units -= 1
        tried[units] = (trial, goal_figures(trial, targets))
    return pick_balanced(tried, targets.phase_goal_deg)


def pick_balanced(tried, goal_deg):
    """Of {M3 units: (sizing, goal figures)}, the most units whose phase error meets the goal, else the
    least phase error."""
    meeting = [units for units, (_, goals) in tried.items() if worst_phase(goals)[1] <= goal_deg]
    if meeting:
        return tried[max(meeting)]
    units, _ = paper.least((units, worst_phase(goals)[1]) for units, (_, goals) in tried.items())
    return tried[units]


def trim(targets, sizing, goals):
    """The least trim cmim from outp to vss that brings the predicted phase error under its goal, in steps of
    TRIM_STEP. A step is taken only while the largest imbalance stays within the greater of its goal and the
    untrimmed design's, and the least gain keeps GAIN_ROOM_DB over its goal. Returns the design of least
    phase error among those taken, with its goal figures and what stopped the trim short of the goal ("" where
    nothing did)."""
    if worst_phase(goals)[1] <= targets.phase_goal_deg:
        return sizing, goals, ""
    imbalance_bound = max(targets.imbalance_goal_db, worst_imbalance(goals)[1])
    gain_floor = targets.gain_goal_db + GAIN_ROOM_DB
    best, stopped = (sizing, goals), f"the trim reached its most, {TRIM_MOST * 1e15:.0f} fF"
    for step in range(1, round(TRIM_MOST / TRIM_STEP) + 1):
        trial = replace(sizing, C_trim=step * TRIM_STEP)
        found = goal_figures(trial, targets)
        imbalance_corner, imbalance = worst_imbalance(found)
        gain_corner, gain = least_gain_of(found)
        if imbalance > imbalance_bound:
            stopped = (f"a trim of {trial.C_trim * 1e15:.0f} fF takes the imbalance to {imbalance:.2f} dB at "
                       f"{imbalance_corner}, over its bound of {imbalance_bound:.2f} dB")
            break
        if gain < gain_floor:
            stopped = (f"a trim of {trial.C_trim * 1e15:.0f} fF takes the gain to {gain:.2f} dB at {gain_corner}, "
                       f"under the goal and its room, {gain_floor:.2f} dB")
            break
        if worst_phase(found)[1] < worst_phase(best[1])[1]:
            best = (trial, found)
        if worst_phase(found)[1] <= targets.phase_goal_deg:
            stopped = ""
            break
    return (*best, stopped)


def balance(targets, sizing, bias, outp_pole=None):
    """Output balance: C_outn cut first through M3's units, then the trim. Returns (sizing, goal figures,
    what stopped the trim short of the phase goal, or "")."""
    sizing, goals = cut_outn(targets, sizing, bias, outp_pole)
    return trim(targets, sizing, goals)


# THE GAIN SEARCH
# By (9) the gain is 2 R_L1 / R_s, and G_CS enters only through R_L2 = R_L1 / (R_s G_CS), so R_L1 against
# outp's capacitance at the band's top edge is the gain lever. Each step lowers the outp pole by GAIN_STEP, so
# that R_L1, and through the balance (8) R_L2, grow by it.
GAIN_STEP = 1.05
GAIN_STEPS = 20  # R_L1 up to 2.65 times its first value
# Q2's replica source units tried beside the match at tt. More Q2 current raises G_CG and so the CG path's
# gain, and moves the worst reflection from the slow, hot corner's top band edge toward the fast, cold
# corner's low one.
MATCH_OFFSETS = (-2, -1, 1, 2, 3)
# Steps taken past the first whose balanced design meets the gain goal. A larger R_L1 re-matches Q2 and
# moves S11 and the phase error either way, so a goal missed at that step may be met one or two steps on.
STEPS_PAST_GAIN = 2
# M3 units cut below the balanced design's for gain: each takes its overlap, junction and bus off outn
M3_GAIN_CUTS = 10


class Trial(NamedTuple):
    """One design of the gain search, with its goal figures."""
    sizing: Sizing
    goals: dict
    stopped: str  # what stopped the trim short of the phase goal, or ""
    lever: str  # what the trial moved from the step's balanced design


def margin_db(trial, targets):
    """The least margin, in dB, over the gain and S11 goals."""
    return min(least_gain_of(trial.goals)[1] - targets.gain_goal_db,
               targets.s11_goal_db - worst_reflection(trial.goals)[1])


def pick_trial(trials, targets):
    """Of trials that meet every binding goal, the one of greatest least margin over the gain and S11 goals;
    the first of equal margins."""
    index, _ = paper.least((index, -margin_db(trial, targets)) for index, trial in enumerate(trials))
    return trials[index]


def largest_shortfall(trial, targets):
    """The largest shortfall of a trial's missed goals, as a share of the goal's room."""
    return max((miss.share for miss in misses(trial.goals, targets)), default=0.0)


def nearest(trials, targets):
    """The trial that misses the fewest binding goals, and of those the one whose largest shortfall, as a
    share of the goal's room, is least; the first of equal ones."""
    if not trials:
        raise DesignError("the gain search has no trial to choose from")
    return min(trials, key=lambda trial: (len(misses(trial.goals, targets)), largest_shortfall(trial, targets)))


def step_trials(targets, base, bias, outp_pole):
    """The trials of one R_L1: the balanced design, Q2's source beside its match, and M3 cut further, each
    holding the headroom at the cold, low-supply corners."""
    cold = cold_corners(targets)
    balanced, goals, stopped = balance(targets, base, bias, outp_pole)
    trials = [Trial(balanced, goals, stopped, "balanced")]
    for offset in MATCH_OFFSETS:
        units = balanced.q2_source_units + offset
        trial = replace(balanced, q2_source_units=units)
        if units >= 1 and headroom.holds(branches(trial), cold):
            trials.append(Trial(trial, goal_figures(trial, targets), stopped, f"Q2's source in {units} units"))
    for units in range(balanced.m3_units - 1, max(M3_UNIT_RANGE[0], balanced.m3_units - M3_GAIN_CUTS) - 1, -1):
        trial = replace(design(targets, balanced.q1_units, units, balanced.cg_device, bias, outp_pole),
                        C_trim=balanced.C_trim)
        if not headroom.holds(branches(trial), cold):
            break
        trials.append(Trial(trial, goal_figures(trial, targets), stopped, f"M3 cut to {units} units"))
        if not misses(trials[-1].goals, targets):
            break
    return trials


def _describe(trial):
    found = trial.goals
    return (f"least gain {least_gain_of(found)[1]:.2f} dB at {least_gain_of(found)[0]}, NF at most "
            f"{worst_noise(found)[1]:.2f} dB at {worst_noise(found)[0]}, phase error at most "
            f"{worst_phase(found)[1]:.2f} degrees at {worst_phase(found)[0]}, S11 at most "
            f"{worst_reflection(found)[1]:.2f} dB at {worst_reflection(found)[0]}, imbalance at most "
            f"{worst_imbalance(found)[1]:.2f} dB at {worst_imbalance(found)[0]}")


def seek(targets, q1_units, cg_device, bias, m3_units, progress=None):
    """The gain search: R_L1 in steps from choices.outp_pole down, with the trials of each step, until one
    trial meets every binding goal and holds the headroom at every corner within the budget: the step's
    balanced design where it does, else the trial of most margin (pick_trial). The search goes on
    STEPS_PAST_GAIN steps past the first whose balanced design meets the gain goal, and no further.

    Returns (the trial taken or None, every trial, the trials that met every goal but were dropped with what
    dropped them, a record a step, what ended the search)."""
    progress = progress or (lambda line: None)
    cold, every = cold_corners(targets), list(headroom.corners(targets.supply))
    tried, dropped, steps = [], [], []
    ended = f"R_L1 reached its most, {GAIN_STEPS} steps of {GAIN_STEP:g} over its first value"
    gain_met = None
    for step in range(GAIN_STEPS + 1):
        pole = targets.choice("outp_pole") / GAIN_STEP ** step
        base = design(targets, q1_units, m3_units, cg_device, bias, pole)
        failed = headroom.failures(branches(base), cold)
        if failed:
            check, corner = failed[0]
            ended = (f"R_L1 of {base.R_L1:.0f} ohm loses the headroom: {check.name} misses by "
                     f"{check.amount(-check.margin)} at {corner}")
            break
        trials = step_trials(targets, base, bias, pole)
        balanced = trials[0]
        meeting = [trial for trial in trials if not misses(trial.goals, targets)]
        if meeting:
            # the balanced design where it meets every goal, else the levers' trial of most margin
            best = meeting[0] if meeting[0] is balanced else pick_trial(meeting, targets)
        else:
            best = nearest(trials, targets)
        steps.append({"step": step, "outp_pole": pole, "R_L1": base.R_L1, "trials": len(trials),
                      "meeting": len(meeting), "best": best.lever, "gain_db": least_gain_of(best.goals)[1],
                      "s11_db": worst_reflection(best.goals)[1], "phase_deg": worst_phase(best.goals)[1]})
        progress(f"  R_L1 {base.R_L1:.0f} ohm (outp pole {pole / 1e9:.2f} GHz): {len(meeting)} of {len(trials)} "
                 f"trials meet every binding goal; best, {best.lever}: {_describe(best)}")
        pick = best
        while meeting:
            failed = headroom.failures(branches(pick.sizing), every)
            if not failed and pick.sizing.supply_current <= targets.current_ma:
                return pick, tried + trials, dropped, steps, ""
            why = (f"{failed[0][0].name} misses by {failed[0][0].amount(-failed[0][0].margin)} at {failed[0][1]}"
                   if failed else f"{pick.sizing.supply_current:.2f} mA passes budget.current_ma")
            progress(f"    {pick.lever} is dropped: {why}")
            dropped.append((pick, why))
            meeting.remove(pick)
            trials.remove(pick)
            if meeting:
                pick = pick_trial(meeting, targets)
        tried.extend(trials)
        if gain_met is None and least_gain_of(balanced.goals)[1] >= targets.gain_goal_db:
            gain_met = (step, base.R_L1)
        if gain_met is not None and step - gain_met[0] >= STEPS_PAST_GAIN:
            ended = (f"the balanced design meets the gain goal from R_L1 {gain_met[1]:.0f} ohm, and the "
                     f"{STEPS_PAST_GAIN} steps past it bring no design that meets every goal")
            break
    return None, tried, dropped, steps, ended


def best_figures(trials):
    """The best figure that any trial reached for each goal, with its R_L1."""
    found = []
    for name, pick, sign, unit in (("least gain", least_gain_of, 1, "dB"), ("NF", worst_noise, -1, "dB"),
                                   ("phase error", worst_phase, -1, "degrees"), ("S11", worst_reflection, -1, "dB")):
        index, _ = paper.least((index, -sign * pick(trial.goals)[1]) for index, trial in enumerate(trials))
        corner, value = pick(trials[index].goals)
        trial = trials[index]
        found.append(f"{name} {value:.2f} {unit} at {corner} (R_L1 {trial.sizing.R_L1:.0f} ohm)")
    return ", ".join(found)


def refusal(targets, q1_units, tried, dropped, ended):
    """The refusal of a search without a design that meets every binding goal: the headroom check that
    dropped the designs that met the goals, else the missed goals of the nearest trial, with its corner, its
    figures, the best figure reached for each goal and what ended the search."""
    if dropped:
        trial, why = dropped[0]
        return (f"headroom or budget: every design of the search that met the binding goals with Q1 in {q1_units} "
                f"units was dropped ({len(dropped)} of them), the first ({trial.lever}, R_L1 "
                f"{trial.sizing.R_L1:.0f} ohm) because {why}; the search ended where {ended}")
    if not tried:
        return f"no design of the gain search holds the headroom with Q1 in {q1_units} units: {ended}"
    best = nearest(tried, targets)
    missed = misses(best.goals, targets)
    text = (f"{'; '.join(str(miss) for miss in missed)}, in the nearest design of the search with Q1 in "
            f"{q1_units} units (R_L1 {best.sizing.R_L1:.0f} ohm, M3 in {best.sizing.m3_units} units, Q2's source in "
            f"{best.sizing.q2_source_units} units, a trim of {best.sizing.C_trim * 1e15:.0f} fF): {_describe(best)}; "
            f"the best reached in the search: {best_figures(tried)}; the search ended where {ended}")
    if any(miss.goal == "goals.phase_error_deg" for miss in missed) and best.stopped:
        text += f"; the trim stopped where {best.stopped}"
    return text


def _entry(q1_units, sizing, nf_db, worst_corner, worst_nf, bias):
    C_1, R_B1, term = bias
    return {"q1_units": q1_units, "local_loop_gain": sizing.local_loop_gain, "nf_db_tt": nf_db, "nf_db": worst_nf,
            "nf_corner": worst_corner, "supply_current_ma": sizing.supply_current, "C_1": C_1, "R_B1": R_B1,
            "bias_term": term, "m3_units_nf_optimum": sizing.m3_units}


def _taken(entry, found):
    sizing, goals = found.sizing, found.goals
    entry.update(m3_units=sizing.m3_units, C_trim=sizing.C_trim, R_L1=sizing.R_L1,
                 q2_source_units=sizing.q2_source_units, lever=found.lever, phase_deg=worst_phase(goals)[1],
                 imbalance_db=worst_imbalance(goals)[1], s11_db=worst_reflection(goals)[1],
                 gain_db=least_gain_of(goals)[1])


def _start(targets, q1_units, progress):
    """The NF-optimum design of one Q1 count: (CG device, reason, bias pair, sizing, its trail entry)."""
    cg_device, reason, bias, (sizing, nf_db) = choose_cg_device(targets, q1_units)
    sizing = replace(sizing, cg_reason=reason)
    worst_corner, worst_nf = worst_noise(goal_figures(sizing, targets))
    progress(f"Q1 {q1_units} units ({sizing.I_1:.2f} mA, CG {cg_device}): NF at most {worst_nf:.2f} dB at "
             f"{worst_corner} with M3 at its NF optimum of {sizing.m3_units} units and R_L1 {sizing.R_L1:.0f} ohm, "
             f"against the goal of {targets.nf_goal_db:g} dB")
    return cg_device, reason, bias, sizing, _entry(q1_units, sizing, nf_db, worst_corner, worst_nf, bias)


def size(targets, progress=None):
    """The least Q1 that meets the NF goal, with its A_VM at the noise optimum, then the gain search over
    R_L1, Q2's match and M3 for every binding goal. progress, where given, is called with a line for each Q1
    count and each step of the gain search.

    Returns (sizing, record of the search).
    """
    progress = progress or (lambda line: None)
    choose = targets.choice
    trail = []
    for q1_units in range(choose("q1_least_units"), choose("q1_most_units") + 1):
        cg_device, reason, bias, sizing, entry = _start(targets, q1_units, progress)
        trail.append(entry)
        if sizing.supply_current > targets.current_ma:
            raise DesignError(f"budget.current_ma {targets.current_ma:g} mA is passed at {sizing.supply_current:.3f} mA "
                              f"with Q1 in {q1_units} units, before the NF goal of {targets.nf_goal_db:g} dB is met "
                              f"(predicted {entry['nf_db']:.2f} dB at {entry['nf_corner']})")
        if entry["nf_db"] > targets.nf_goal_db:
            continue
        found, tried, dropped, steps, ended = seek(targets, q1_units, cg_device, bias[:2], sizing.m3_units,
                                                   progress)
        entry["gain_search"] = steps
        if found is None:
            raise DesignError(refusal(targets, q1_units, tried, dropped, ended))
        _taken(entry, found)
        sizing = found.sizing
        sizing = replace(sizing, cg_reason=npn_reason(targets, sizing) if sizing.cg_device == "npn13g2" else reason)
        return sizing, trail
    raise DesignError(f"goals.nf_db {targets.nf_goal_db:g} dB is not met with Q1 of up to {choose('q1_most_units')} "
                      f"units (best {min(entry['nf_db'] for entry in trail):.2f} dB at the worst corner)")
