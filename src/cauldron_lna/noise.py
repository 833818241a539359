import math
from dataclasses import dataclass

from . import paper
from .paper import BOLTZMANN, CHARGE, SOURCE_KELVIN


@dataclass(frozen=True)
class Npn:
    """A whole npn13G2 array at its operating point, in SI units."""
    g_m: float  # terminal transconductance at low frequency
    r_b: float
    r_e: float
    beta: float
    c_pi: float
    c_mu: float
    current: float  # collector, A

    @classmethod
    def from_unit(cls, unit, units):
        """An array of identical units in parallel, from a devices.Bipolar of one unit."""
        if units < 1:
            raise ValueError(f"an npn array needs at least one unit, not {units}")
        return cls(g_m=unit.g_m * units, r_b=unit.r_b / units, r_e=unit.r_e / units, beta=unit.beta,
                   c_pi=unit.c_pi * units, c_mu=unit.c_mu * units, current=unit.current_ma * 1e-3 * units)

    @property
    def intrinsic_transconductance(self):
        """g_m of the junction itself, once r_b and r_e are taken off the terminal value."""
        r_pi = self.beta / self.g_m - self.r_b - (self.beta + 1.0) * self.r_e
        if r_pi <= 0:
            raise ValueError(f"terminal g_m {self.g_m} S is too high for r_b {self.r_b} and r_e {self.r_e} ohm")
        return self.beta / r_pi


@dataclass(frozen=True)
class Amplifier:
    """The LNA's small-signal elements with Q1 an npn13G2 array, in SI units and degrees C."""
    Q1: Npn
    g_m2: float  # Q2, terminal
    I_2: float  # Q2's collector current, A
    g_m3: float
    g_mb3: float
    g_ds3: float
    g_m4: float
    R_s: float
    R_b: float
    R_L1: float
    R_L2: float
    R_B1: float
    C_1: float
    noise_ratio_3: float = 1.0  # gamma/alpha of M3
    noise_ratio_4: float = 1.0  # gamma/alpha of M4
    temperature: float = 27.0

    def __post_init__(self):
        for name in ("g_m2", "g_m3", "g_m4", "R_s", "R_b", "R_L1", "R_L2", "R_B1", "C_1", "I_2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, not {value}")
        if not -273.15 < self.temperature:
            raise ValueError(f"temperature {self.temperature} C is below absolute zero")

    @property
    def kelvin(self):
        return self.temperature + 273.15

    @property
    def cascode_conductance(self):
        """What node M sees into M3's source: g_m3 + g_mb3 + g_ds3."""
        return self.g_m3 + self.g_mb3 + self.g_ds3


# Q1'S INPUT NETWORK
# Nodes: the base pin b, the inner base b', the inner emitter e'. C_1 runs from X to b, R_B1 from b to its
# decoupled replica, r_b from b to b', r_pi with C_in from b' to e', r_e from e' to vss, and the junction
# current g v(b', e') from node M into e'. Node M is taken as held by M3 here, and C_mu enters C_in with the
# Miller factor 1 + A_VM.

def _q1_solve(amplifier, frequency, into_b, into_inner_base, into_inner_emitter, v_X):
    Q1 = amplifier.Q1
    omega = 2.0 * math.pi * frequency
    g = Q1.intrinsic_transconductance
    miller = 1.0 + (Q1.g_m + amplifier.g_m4) / amplifier.cascode_conductance
    y_pi = g / Q1.beta + 1j * omega * (Q1.c_pi + Q1.c_mu * miller)
    y_1 = 1j * omega * amplifier.C_1
    g_b = 1.0 / Q1.r_b
    g_e = 1.0 / Q1.r_e
    matrix = [
        [y_1 + 1.0 / amplifier.R_B1 + g_b, -g_b, 0.0],
        [-g_b, g_b + y_pi, -y_pi],
        [0.0, -(y_pi + g), y_pi + g + g_e],
    ]
    v_b, v_inner_base, v_inner_emitter = paper.solve(matrix, [into_b + y_1 * v_X, into_inner_base, into_inner_emitter])
    collector = g * (v_inner_base - v_inner_emitter)
    into_X = y_1 * (v_b - v_X)
    return collector, into_X


def q1_transconductance(amplifier, frequency):
    """Q1's collector current per volt at node X, through C_1 and its own input, complex."""
    collector, _ = _q1_solve(amplifier, frequency, 0.0, 0.0, 0.0, 1.0)
    return collector


def cs_transconductance(amplifier, frequency):
    """G_CS seen from node X: Q1 through the divider of C_1, plus M4."""
    return q1_transconductance(amplifier, frequency) + amplifier.g_m4


def local_loop_gain(amplifier, frequency):
    """(4) with M3's body effect and output conductance, from |G_CS| at the frequency."""
    return paper.local_loop_gain(abs(cs_transconductance(amplifier, frequency)), amplifier.g_m3, amplifier.g_mb3, amplifier.g_ds3)


def _q1_sources(amplifier):
    """Each of Q1's noise sources: name, spectral density in A^2/Hz, and its currents into b, b', e', M."""
    Q1 = amplifier.Q1
    thermal = 4.0 * BOLTZMANN * amplifier.kelvin
    return (
        ("R_B1 through C_1", thermal / amplifier.R_B1, (1.0, 0.0, 0.0), 0.0),
        ("Q1 r_b", thermal / Q1.r_b, (1.0, -1.0, 0.0), 0.0),
        ("Q1 r_e", thermal / Q1.r_e, (0.0, 0.0, 1.0), 0.0),
        ("Q1 base shot", 2.0 * CHARGE * Q1.current / Q1.beta, (0.0, -1.0, 1.0), 0.0),
        # collector shot noise runs from node M into e', so it leaves M as well
        ("Q1 collector shot", 2.0 * CHARGE * Q1.current, (0.0, 0.0, 1.0), -1.0),
    )


# LOOP
# Node X and node M with the rest held at low frequency: X sees R_s, R_b, Q2's emitter and the C_1 branch; M sees
# G_CS v_X and M3's source. The outputs take Q2's collector current into R_L1 and M3's drain current into R_L2.

def _output(amplifier, frequency, into_X=0.0, into_M=0.0, into_outp=0.0, into_outn=0.0):
    # Q1's collector current and the C_1 branch's current for a volt at X, from one solution
    collector, branch = _q1_solve(amplifier, frequency, 0.0, 0.0, 0.0, 1.0)
    G_CS = collector + amplifier.g_m4
    y_X = 1.0 / amplifier.R_s + 1.0 / amplifier.R_b - branch
    y_3 = amplifier.cascode_conductance
    g_m2 = amplifier.g_m2
    v_X, v_M = paper.solve([[y_X + g_m2, -g_m2], [G_CS, y_3]], [into_X, into_M])
    v_outp = amplifier.R_L1 * (into_outp - g_m2 * (v_M - v_X))
    v_outn = amplifier.R_L2 * (into_outn + y_3 * v_M)
    return v_outp - v_outn


def noise_terms(amplifier, frequency):
    """F - 1 term by term at one frequency, with the source at 290 K and the rest at the amplifier's temperature.

    The SG13G2 form of (10): Q1 an npn13G2 with its r_b, r_e, base and collector shot noise, R_B1 reaching
    the base through C_1, and the divider of C_1 against Q1's input in G_CS.
    """
    thermal = 4.0 * BOLTZMANN * amplifier.kelvin
    source_density = 4.0 * BOLTZMANN * SOURCE_KELVIN / amplifier.R_s
    source = abs(_output(amplifier, frequency, into_X=1.0)) ** 2 * source_density

    terms = {}
    for name, density, (into_b, into_inner_base, into_inner_emitter), into_M in _q1_sources(amplifier):
        collector, into_X = _q1_solve(amplifier, frequency, into_b, into_inner_base, into_inner_emitter, 0.0)
        # the collector current leaves node M
        output = _output(amplifier, frequency, into_X=into_X, into_M=into_M - collector)
        terms[name] = abs(output) ** 2 * density / source

    others = (
        ("M4", thermal * amplifier.noise_ratio_4 * amplifier.g_m4, {"into_M": 1.0}),
        ("M3", thermal * amplifier.noise_ratio_3 * amplifier.g_m3, {"into_M": 1.0, "into_outn": -1.0}),
        ("Q2", 2.0 * CHARGE * amplifier.I_2, {"into_X": 1.0, "into_outp": -1.0}),
        ("R_b", thermal / amplifier.R_b, {"into_X": 1.0}),
        ("R_L1", thermal / amplifier.R_L1, {"into_outp": 1.0}),
        ("R_L2", thermal / amplifier.R_L2, {"into_outn": 1.0}),
    )
    for name, density, injected in others:
        terms[name] = abs(_output(amplifier, frequency, **injected)) ** 2 * density / source
    return terms


def noise_factor(amplifier, frequency):
    return 1.0 + sum(noise_terms(amplifier, frequency).values())
