import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import netlist
from .arrays import Array

# UNITS
# core MOS units are the tables' unit, w=10u l=0.13u ng=2
CORE_FINGER = 5.0  # um
CORE_LENGTH = 0.13  # um
# In strong inversion (V_GS 0.76 V at tt), so that its copies, with their drains at 0.6 to 0.8 V, hold their
# ratio; a copy at 0.45 V would read 4 % low.
NMOS_MIRROR = {"finger_width": 1.0, "length": 4.0, "current": 0.025}  # um, um, mA a unit
# Long and wide, so that a source keeps 92 % of its current with 115 mV across it at ss, -40 C.
PMOS_MIRROR = {"finger_width": 5.0, "length": 2.0, "current": 0.003125}

# passive units
LOAD_WIDTH = 2.0  # um, rppd of the loads and R_b
BIAS_WIDTH = 0.5  # um, rppd of the bias resistors
SEGMENT_MOST = 20.0  # um, longest rppd segment
LOAD_SEGMENT_MA = 0.4  # most current a load segment carries
CMIM_SIDE_MOST = 20.0  # um

# Terminal currents are stated with room for the spread of the mirrors and replicas over the corners.
CURRENT_MARGIN = 1.3


class DesignError(ValueError):
    pass


# RECORD

@dataclass(frozen=True)
class Sizing:
    """Every value of the LNA, in mA, ohm, F and unit counts."""
    source: float
    output_load: float
    input_load: float
    vdd: float
    local_loop_gain: float
    cg_device: str  # npn13g2 or nmos
    cg_reason: str
    q1_units: int
    q2_units: int
    m3_units: int
    m4_units: int
    R_b: float
    R_L1: float
    R_L2: float
    R_B1: float
    R_B2: float
    R_B4: float
    C_1: float
    C_2: float
    C_4: float
    decoupler: float
    gate_decoupler: float
    replica_bypass: float  # F across the Q1 replica's base resistor, which damps the replica's loop
    reference: float  # mA into iref
    q1_replica_units: int
    q2_replica_units: int
    m3_replica_units: int
    m4_replica_units: int
    # mirror unit counts: pMOS sources of the Q1, Q2 and M3 replicas, nMOS sink of M4's replica
    q1_source_units: int
    q2_source_units: int
    m3_source_units: int
    m4_sink_units: int
    R_M1: float  # node M replica, vdd to the replica node
    R_M2: float  # replica node to vss
    q1_beta: float  # at tt, 27 C, for the base current that Q1's replica source also feeds
    # output balance: the trim cmim from outp to vss (0 for none)
    C_trim: float
    # the layout's capacitance that the prediction adds to the schematic's: each net's wiring, taken to ground,
    # and M3's drain bus from outn to node M a unit
    outp_wiring: float
    outn_wiring: float
    in_wiring: float
    m_wiring: float
    b1_wiring: float
    b2_wiring: float
    g4_wiring: float
    m3_bus: float

    # replica and mirror currents, in mA
    @property
    def q1_replica_current(self):
        return self.q1_source_units * PMOS_MIRROR["current"]

    @property
    def q2_replica_current(self):
        return self.q2_source_units * PMOS_MIRROR["current"]

    @property
    def m3_replica_current(self):
        return self.m3_source_units * PMOS_MIRROR["current"]

    @property
    def m4_replica_current(self):
        return self.m4_sink_units * NMOS_MIRROR["current"]

    # branch currents that the replicas set, in mA
    @property
    def I_1(self):
        """Q1 at its replica's density, once the base currents that the replica's source also feeds are taken off."""
        unit = self.q1_replica_current / (self.q1_replica_units + self.q1_units / self.q1_beta)
        return unit * self.q1_units

    @property
    def I_2(self):
        return self.q2_replica_current * self.q2_units / self.q2_replica_units

    @property
    def I_4(self):
        return self.m4_replica_current * self.m4_units / self.m4_replica_units

    @property
    def I_3(self):
        return self.I_1 - self.I_4

    @property
    def reference_units(self):
        """Unit counts of the nMOS reference diode, its copy that feeds the pMOS reference, and that diode."""
        return (_whole(self.reference / NMOS_MIRROR["current"], "the nMOS reference"),
                _whole(self.reference / PMOS_MIRROR["current"], "the pMOS reference"))

    @property
    def R_Q1_replica(self):
        """The replica's base resistor: R_B1 scaled by Q1's units over the replica's."""
        return self.R_B1 * self.q1_units / self.q1_replica_units

    @property
    def R_Q2_replica_base(self):
        return self.R_B2 * self.q2_units / self.q2_replica_units

    @property
    def R_Q2_replica_emitter(self):
        return self.R_b * self.q2_units / self.q2_replica_units

    @property
    def supply_current(self):
        """mA from vdd and into iref at the design currents: the core, every replica and mirror branch, the divider."""
        bias = (self.reference * 2 + self.q1_replica_current + self.q2_replica_current + self.m3_replica_current
                + self.m4_replica_current)
        return self.I_1 + self.I_2 + bias + self.vdd / (self.R_M1 + self.R_M2) * 1e3

    @property
    def summary(self):
        return (f"CG device {self.cg_device}, A_VM {self.local_loop_gain:.3f}, I_1 {self.I_1:.4g} mA, "
                f"I_2 {self.I_2:.4g} mA, I_4 {self.I_4:.4g} mA")

    def to_json(self):
        record = asdict(self)
        record["derived"] = {"I_1": self.I_1, "I_2": self.I_2, "I_3": self.I_3, "I_4": self.I_4,
                             "supply_current": self.supply_current,
                             "R_Q1_replica": self.R_Q1_replica, "R_Q2_replica_base": self.R_Q2_replica_base,
                             "R_Q2_replica_emitter": self.R_Q2_replica_emitter}
        return record


def _whole(value, what):
    count = round(value)
    if count < 1 or abs(count - value) > 1e-6 * max(1.0, value):
        raise DesignError(f"{what} needs {value:.4g} mirror units, not a whole number")
    return count


def from_json(record):
    names = {item.name for item in fields(Sizing)}
    missing = names - set(record)
    if missing:
        raise DesignError(f"sizing record: missing {', '.join(sorted(missing))}")
    return Sizing(**{key: record[key] for key in names if key in record})


def read(path):
    path = Path(path)
    try:
        return from_json(json.loads(path.read_text()))
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file; run cauldron-lna size first") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error})") from None


def write(sizing, path, extra=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"generator": "cauldron-lna size", **sizing.to_json(), **(extra or {})}
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path


# ARRAYS

def _rppd(name, ohm, width, current, parallel=1):
    """An rppd array of equal segments for a resistance at res_typ and 27 C."""
    if parallel > 1:
        segment, connection, units = ohm * parallel, "parallel", parallel
    else:
        units = max(1, math.ceil(ohm / netlist.segment_ohm(width, SEGMENT_MOST)))
        segment, connection = ohm / units, "series"
    length = netlist.segment_length(segment, width)
    if length < 0.5:
        raise DesignError(f"{name}: {ohm:.4g} ohm needs segments under the kit's 0.5 um")
    return Array(name=name, kind="rppd", units=units, width=width, length=length, connection=connection,
                 current=(("a", current), ("b", current)))


def _cmim(name, farad):
    most = netlist.square_farad(CMIM_SIDE_MOST)
    units = max(1, math.ceil(farad / most - 1e-9))
    return Array(name=name, kind="cmim", units=units, side=netlist.square_side(farad / units))


def _mos(name, kind, units, current, finger_width=CORE_FINGER, length=CORE_LENGTH):
    return Array(name=name, kind=kind, units=units, finger_width=finger_width, length=length,
                 current=(("d", current), ("s", current)))


def _npn(name, units, current, beta_least=40.0):
    base = current / beta_least
    return Array(name=name, kind="npn13g2", units=units, current=(("c", current), ("b", base), ("e", current + base)))


def arrays(sizing):
    """Every array of the LNA, by its role, with its terminals' stated currents in mA."""
    margin = CURRENT_MARGIN
    n_reference, p_reference = sizing.reference_units
    if sizing.cg_device == "npn13g2":
        q2 = _npn("lna_q2", sizing.q2_units, sizing.I_2 * margin)
        q2_replica = _npn("lna_q2r", sizing.q2_replica_units, sizing.q2_replica_current * margin)
    else:
        q2 = _mos("lna_q2", "nmos", sizing.q2_units, sizing.I_2 * margin)
        q2_replica = _mos("lna_q2r", "nmos", sizing.q2_replica_units, sizing.q2_replica_current * margin)
    nmos = {key: NMOS_MIRROR[key] for key in ("finger_width", "length")}
    pmos = {key: PMOS_MIRROR[key] for key in ("finger_width", "length")}
    found = {
        # signal path
        "q1": _npn("lna_q1", sizing.q1_units, sizing.I_1 * margin),
        "q2": q2,
        "m3": _mos("lna_m3", "nmos", sizing.m3_units, sizing.I_3 * margin),
        "m4": _mos("lna_m4", "pmos", sizing.m4_units, sizing.I_4 * margin),
        "rl1": _rppd("lna_rl1", sizing.R_L1, LOAD_WIDTH, sizing.I_2 * margin,
                     parallel=max(4, math.ceil(sizing.I_2 * margin / LOAD_SEGMENT_MA))),
        "rl2": _rppd("lna_rl2", sizing.R_L2, LOAD_WIDTH, sizing.I_3 * margin,
                     parallel=max(4, math.ceil(sizing.I_3 * margin / LOAD_SEGMENT_MA))),
        "rb": _rppd("lna_rb", sizing.R_b, LOAD_WIDTH, sizing.I_2 * margin),
        "c1": _cmim("lna_c1", sizing.C_1),
        "c2": _cmim("lna_c2", sizing.C_2),
        "c4": _cmim("lna_c4", sizing.C_4),
        "rb1": _rppd("lna_rb1", sizing.R_B1, BIAS_WIDTH, sizing.I_1 / 40.0),
        "rb2": _rppd("lna_rb2", sizing.R_B2, BIAS_WIDTH, sizing.I_2 / 40.0),
        "rb4": _rppd("lna_rb4", sizing.R_B4, BIAS_WIDTH, 0.0),
        # mirrors
        "nref": _mos("lna_nref", "nmos", n_reference, sizing.reference * margin, **nmos),
        "npf": _mos("lna_npf", "nmos", n_reference, sizing.reference * margin, **nmos),
        "n4": _mos("lna_n4", "nmos", sizing.m4_sink_units, sizing.m4_replica_current * margin, **nmos),
        "pref": _mos("lna_pref", "pmos", p_reference, sizing.reference * margin, **pmos),
        "pq1": _mos("lna_pq1", "pmos", sizing.q1_source_units, sizing.q1_replica_current * margin, **pmos),
        "pq2": _mos("lna_pq2", "pmos", sizing.q2_source_units, sizing.q2_replica_current * margin, **pmos),
        "pm3": _mos("lna_pm3", "pmos", sizing.m3_source_units, sizing.m3_replica_current * margin, **pmos),
        # replicas
        "q1r": _npn("lna_q1r", sizing.q1_replica_units, sizing.q1_replica_current * margin),
        "rq1r": _rppd("lna_rq1r", sizing.R_Q1_replica, BIAS_WIDTH, sizing.q1_replica_current / 40.0),
        "q2r": q2_replica,
        "rq2re": _rppd("lna_rq2re", sizing.R_Q2_replica_emitter, BIAS_WIDTH, sizing.q2_replica_current * margin),
        "m3r": _mos("lna_m3r", "nmos", sizing.m3_replica_units, sizing.m3_replica_current * margin),
        "rm1": _rppd("lna_rm1", sizing.R_M1, BIAS_WIDTH, sizing.vdd / sizing.R_M1 * 1e3 * margin),
        "rm2": _rppd("lna_rm2", sizing.R_M2, BIAS_WIDTH, (sizing.vdd / sizing.R_M1 * 1e3 + sizing.m3_replica_current) * margin),
        "m4r": _mos("lna_m4r", "pmos", sizing.m4_replica_units, sizing.m4_replica_current * margin),
        # decouplers
        "cd1": _cmim("lna_cd1", sizing.decoupler),
        "cd2": _cmim("lna_cd2", sizing.decoupler),
        "cd4": _cmim("lna_cd4", sizing.decoupler),
        "cg3": _cmim("lna_cg3", sizing.gate_decoupler),
        "cq1r": _cmim("lna_cq1r", sizing.replica_bypass),
    }
    if sizing.C_trim > 0:
        found["ct"] = _cmim("lna_ct", sizing.C_trim)
    if sizing.cg_device == "npn13g2":
        found["rq2rb"] = _rppd("lna_rq2rb", sizing.R_Q2_replica_base, BIAS_WIDTH, sizing.q2_replica_current / 40.0)
    return found


