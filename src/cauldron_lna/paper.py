import cmath
import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
SOURCE_KELVIN = 290.0  # noise figure reference


# MATCHING, GAIN AND BALANCE

def matching_transconductance(R_s, local_loop_gain):
    """(6): the CG transconductance that matches R_s, g_m2 = 1 / (R_s (1 + A_VM))."""
    return 1.0 / (R_s * (1.0 + local_loop_gain))


def input_resistance(g_m2, local_loop_gain):
    """(6) read the other way: the resistance looking into node X."""
    return 1.0 / (g_m2 * (1.0 + local_loop_gain))


def voltage_gain(R_L1, R_L2, g_m1, g_m4, R_s):
    """(7): differential gain from node X when matched, R_L1 / R_s + (g_m1 + g_m4) R_L2."""
    return R_L1 / R_s + (g_m1 + g_m4) * R_L2


def balanced_gain(R_L1, R_s):
    """(9): the gain once (8) holds, 2 R_L1 / R_s."""
    return 2.0 * R_L1 / R_s


def balance_error(R_L1, R_L2, g_m1, g_m4, R_s):
    """(8) and (A11): the paths' mismatch (CG - CS) / mean, signed, zero at the balance.

    Every caller that balances the loads or predicts the imbalance goes through here.
    """
    common_gate = R_L1 / R_s
    common_source = (g_m1 + g_m4) * R_L2
    return (common_gate - common_source) / ((common_gate + common_source) / 2.0)


def balanced_load(R_L1, g_m1, g_m4, R_s):
    """R_L2 that sets balance_error to zero."""
    # the error depends on the ratio of the paths alone, so one trial load solves it
    error = balance_error(R_L1, 1.0, g_m1, g_m4, R_s)
    if not -2.0 < error < 2.0:
        raise ValueError(f"no balancing load: balance error {error} at a 1 ohm trial")
    return (2.0 + error) / (2.0 - error)


def imbalance_db(error):
    """Amplitude of outp over outn in dB for a signed balance error, real or complex."""
    return 20.0 * math.log10(abs((2.0 + error) / (2.0 - error)))


# LOCAL LOOP

def local_loop_gain(G_CS, g_m3, g_mb3=0.0, g_ds3=0.0):
    """(4): A_VM = G_CS / (g_m3 + g_mb3 + g_ds3).

    The paper writes g_m3 alone. M3's source is node M, so its body transconductance and output
    conductance load the node too; leave them at zero for the paper's form.
    """
    return G_CS / (g_m3 + g_mb3 + g_ds3)


def local_loop_gain_from_steering(steering_ratio):
    """(4) with equal overdrives: A_VM = (I_1 + I_4) / I_3 = 1 + 2n, n = I_4 / I_3."""
    return 1.0 + 2.0 * steering_ratio


def local_loop_gain_from_currents(I_1, I_4, I_3, V_ov1, V_ov4, V_ov3):
    """(12): A_VM = (I_1 / V_ov1 + I_4 / V_ov4) / (I_3 / V_ov3)."""
    return (I_1 / V_ov1 + I_4 / V_ov4) / (I_3 / V_ov3)


def local_loop_gain_from_matching(g_m2, R_s):
    """(13): A_VM = 1 / (g_m2 R_s) - 1."""
    return 1.0 / (g_m2 * R_s) - 1.0


def common_gate_current(V_ov2, R_s, local_loop_gain):
    """(13) solved for the current: I_2 = V_ov2 / (2 R_s (1 + A_VM))."""
    return V_ov2 / (2.0 * R_s * (1.0 + local_loop_gain))


def node_m_capacitance(C_gd1, C_gd4, C_db1, C_db4, C_gs3):
    """(5) and (C12): the capacitance at node M."""
    return C_gd1 + C_gd4 + C_db1 + C_db4 + C_gs3


def node_m_bandwidth(g_m3, C_M):
    """(5) and (C12): omega_M = g_m3 / C_M, in rad/s."""
    return g_m3 / C_M


def loop_transmission(g_m2, R_s, G_CS, g_m3):
    """(A1): T = g_m2 R_s / (1 + g_m2 R_s) * G_CS / g_m3, which is A_VM / (A_VM + 2) when matched."""
    return g_m2 * R_s / (1.0 + g_m2 * R_s) * G_CS / g_m3


# TRANSFER FUNCTIONS (APPENDIX A)

def cs_noise_transfer(T, R_L1, R_L2, G_CS, R_s):
    """(A5): differential output per amp of noise current in M1 or M4."""
    return (T * R_L1 / (G_CS * R_s) + R_L2) / (1.0 + T)


def cg_noise_transfer(R_L1, R_L2, G_CS, R_s):
    """(A10): differential output per amp of noise current in M2."""
    return 0.5 * (R_L1 - R_s * G_CS * R_L2)


def cascode_noise_transfer(T, R_L1, R_L2, G_CS, R_s):
    """(A16): differential output per amp of noise current in M3."""
    return T / (1.0 + T) * (R_L1 / (G_CS * R_s) - R_L2)


def signal_transfer(R_L1, R_L2, G_CS, R_s):
    """(A19): differential output per volt of the source when matched."""
    return 0.5 * (R_L1 / R_s + G_CS * R_L2)


# NOISE FACTOR

def noise_terms(g_m1, g_m4, g_m3, R_L1, R_L2, R_b, R_s, local_loop_gain, balance, noise_ratios=(1.0, 1.0, 1.0, 1.0)):
    """(10), repeated as (B5): each term of F - 1, matched and balanced but for the error.

    noise_ratios are gamma/alpha of M1, M2, M3 and M4; balance is the error of (A11).
    """
    ratio_1, ratio_2, ratio_3, ratio_4 = noise_ratios
    G_CS = g_m1 + g_m4
    return {
        "M1": ratio_1 * g_m1 / (G_CS ** 2 * R_s),
        "M4": ratio_4 * g_m4 / (G_CS ** 2 * R_s),
        "R_L2": 1.0 / (R_s * G_CS ** 2 * R_L2),
        "R_b": R_s / R_b,
        "R_L1": R_s / R_L1,
        "M3": ratio_3 / (4.0 * R_s * g_m3 * (1.0 + local_loop_gain) ** 2) * balance ** 2,
        "M2": ratio_2 / (4.0 * (1.0 + local_loop_gain)) * balance ** 2,
    }


def noise_factor(*args, **keywords):
    """(10): F = 1 + the sum of noise_terms."""
    return 1.0 + sum(noise_terms(*args, **keywords).values())


def resistor_noise(R_s, R_b, R_L1):
    """(3): F_res - 1 = R_s / R_b + R_s / R_L1."""
    return R_s / R_b + R_s / R_L1


def resistor_noise_bound(R_s, resistance_sum):
    """(3): the least F_res - 1 for a given R_b + R_L1, 4 R_s / (R_b + R_L1)."""
    return 4.0 * R_s / resistance_sum


# PHASE (APPENDIX C)

@dataclass(frozen=True)
class SmallSignal:
    """The elements of the paper's Fig. 21 circuit with the parasitics of Appendix C, in SI units."""
    g_m1: float
    g_m2: float
    g_m3: float
    g_m4: float
    R_s: float
    R_L1: float
    R_L2: float
    C_X: float = 0.0
    C_M: float = 0.0
    C_out_p: float = 0.0
    C_out_n: float = 0.0
    L_gnd: float = 0.0
    L_vdd: float = 0.0
    R_b: float = math.inf  # the paper leaves it out of (C4)

    def without_phase(self):
        """The same circuit with every capacitance and inductance at zero."""
        return replace(self, C_X=0.0, C_M=0.0, C_out_p=0.0, C_out_n=0.0, L_gnd=0.0, L_vdd=0.0)


def _omega(frequency):
    return 2.0 * math.pi * frequency


def source_impedance(circuit, frequency):
    """(C4): Z_S = R_S / (1 + j w R_S C_X)."""
    return circuit.R_s / (1.0 + 1j * _omega(frequency) * circuit.R_s * circuit.C_X)


def cascode_admittance(circuit, frequency):
    """(C5): y_m3 = g_m3 + j w C_M."""
    return circuit.g_m3 + 1j * _omega(frequency) * circuit.C_M


def degenerated_transconductances(circuit, frequency):
    """(C6) and (C7): G_m1 and G_m4 behind the ground and supply bond wires."""
    omega = _omega(frequency)
    G_m1 = circuit.g_m1 / (1.0 + 1j * circuit.g_m1 * omega * circuit.L_gnd)
    G_m4 = circuit.g_m4 / (1.0 + 1j * circuit.g_m4 * omega * circuit.L_vdd)
    return G_m1, G_m4


def _load(R, C, frequency):
    return R / (1.0 + 1j * _omega(frequency) * R * C)


def loop_transmission_at(circuit, frequency):
    """(C3): T(jw) = g_m2 Z_S / (1 + g_m2 Z_S) * (G_m1 + G_m4) / y_m3."""
    Z_S = source_impedance(circuit, frequency)
    G_m1, G_m4 = degenerated_transconductances(circuit, frequency)
    return circuit.g_m2 * Z_S / (1.0 + circuit.g_m2 * Z_S) * (G_m1 + G_m4) / cascode_admittance(circuit, frequency)


def _cg_paths(circuit, frequency):
    Z_S = source_impedance(circuit, frequency)
    y_m3 = cascode_admittance(circuit, frequency)
    G_m1, G_m4 = degenerated_transconductances(circuit, frequency)
    common_gate = _load(circuit.R_L1, circuit.C_out_p, frequency)
    common_source = Z_S * (G_m1 + G_m4) * circuit.g_m3 / y_m3 * _load(circuit.R_L2, circuit.C_out_n, frequency)
    k = Z_S * circuit.g_m2 * (1.0 + (G_m1 + G_m4) / y_m3)
    return common_gate, common_source, k


def cg_noise_transfer_at(circuit, frequency):
    """(C1): differential output per amp of M2's noise current, complex."""
    common_gate, common_source, k = _cg_paths(circuit, frequency)
    return (common_gate - common_source) / (1.0 + k)


def cascode_noise_transfer_at(circuit, frequency):
    """(C2) as printed: differential output per amp of M3's noise current, complex.

    A nodal solution of the same circuit adds j w C_M / y_m3 * Z_L2 to the outn term, M3's noise current that
    C_M returns; at C_M = 0 the two agree.
    """
    T = loop_transmission_at(circuit, frequency)
    Z_S = source_impedance(circuit, frequency)
    y_m3 = cascode_admittance(circuit, frequency)
    G_m1, G_m4 = degenerated_transconductances(circuit, frequency)
    outp = 1.0 / ((G_m1 + G_m4) * Z_S) * _load(circuit.R_L1, circuit.C_out_p, frequency)
    outn = circuit.g_m3 / y_m3 * _load(circuit.R_L2, circuit.C_out_n, frequency)
    return T / (1.0 + T) * (outp - outn)


def path_phase_difference(circuit, frequency):
    """Departure from exact cancellation between the two terms of (C1), in degrees.

    Positive when the CS path lags the CG path.
    """
    common_gate, common_source, _ = _cg_paths(circuit, frequency)
    return math.degrees(cmath.phase(common_gate / common_source))


def node_x_bandwidth(R_s, C_gs1, C_gs4, C_gd1, C_gd4, C_pad, local_loop_gain):
    """(C11): omega_X = 1 / (R_s (C_gs1 + C_gs4 + (1 + A_VM)(C_gd1 + C_gd4) + C_esd+pad))."""
    return 1.0 / (R_s * (C_gs1 + C_gs4 + (1.0 + local_loop_gain) * (C_gd1 + C_gd4) + C_pad))


def bond_wire_bandwidth(g_m1, L_gnd):
    """(C13): omega_bw = 1 / (g_m1 L_gnd)."""
    return math.inf if L_gnd == 0 else 1.0 / (g_m1 * L_gnd)


def outp_bandwidth(R_L1, C_L1, C_db, C_gd):
    """(C14) with the device at outp in place of the omitted M5."""
    return 1.0 / (R_L1 * (C_L1 + C_db + C_gd))


def outn_bandwidth(R_L2, C_L2, C_dbM3, C_gdM3):
    """(C15) corrected: the copy repeats C_dbM3 where C_gdM3 is meant."""
    return 1.0 / (R_L2 * (C_L2 + C_dbM3 + C_gdM3))


def phase_difference(circuit, frequency):
    """(C10) corrected, in degrees: a check on path_phase_difference, never a design input.

    Our copy gives the load poles as + phi_L1 - phi_L2; (C1) gives phi_L2 - phi_L1. The poles are read
    from the circuit, omega_X = 1 / (R_s C_X) and omega_M = g_m3 / C_M as in (C11) and (C12), and the bond
    wires as (C9) and (C13), which assume L_vdd / L_gnd = g_m1 / g_m4 (C8).
    """
    omega = _omega(frequency)
    phases = (
        omega * circuit.R_s * circuit.C_X,
        omega * circuit.C_M / circuit.g_m3,
        omega * circuit.g_m1 * circuit.L_gnd,
        omega * circuit.R_L2 * circuit.C_out_n,
        -omega * circuit.R_L1 * circuit.C_out_p,
    )
    return math.degrees(sum(math.atan(value) for value in phases))


# NODAL CHECK

def nodal_output(circuit, frequency, injected):
    """Differential output of the Fig. 21 circuit for currents injected into nodes X, M, outp and outn.

    injected maps node names ("X", "M", "outp", "outn") to complex amps flowing into the node. Solves the
    same elements as (C1) to (C5) without their algebra, as a check on them.
    """
    unknown = set(injected) - {"X", "M", "outp", "outn"}
    if unknown:
        raise ValueError(f"no node {sorted(unknown)} in the small-signal circuit")
    omega = _omega(frequency)
    G_m1, G_m4 = degenerated_transconductances(circuit, frequency)
    y_X = 1.0 / circuit.R_s + 1.0 / circuit.R_b + 1j * omega * circuit.C_X
    y_m3 = cascode_admittance(circuit, frequency)
    y_L1 = 1.0 / _load(circuit.R_L1, circuit.C_out_p, frequency)
    y_L2 = 1.0 / _load(circuit.R_L2, circuit.C_out_n, frequency)
    g_m2 = circuit.g_m2

    # rows X, M, outp, outn; M2 drain current g_m2 (v_M - v_X) from outp into X, M3's g_m3 (0 - v_M) from outn into M
    matrix = [
        [y_X + g_m2, -g_m2, 0.0, 0.0],
        [G_m1 + G_m4, y_m3, 0.0, 0.0],
        [-g_m2, g_m2, y_L1, 0.0],
        [0.0, -circuit.g_m3, 0.0, y_L2],
    ]
    currents = [injected.get(node, 0.0) for node in ("X", "M", "outp", "outn")]
    v_X, v_M, v_outp, v_outn = solve(matrix, currents)
    return v_outp - v_outn


def solve(matrix, right):
    """The node voltages of a small complex nodal system."""
    try:
        return list(np.linalg.solve(np.array(matrix, dtype=complex), np.array(right, dtype=complex)))
    except np.linalg.LinAlgError:
        raise ValueError("singular small-signal circuit") from None


# FIG. 11
# The paper's LNA with every A_VM at constant power and supply, matched (6) and balanced (8), from the values
# assumed in place of the lost Table I. M2 and M3 reach the output through (C1) and (C2); the source, the
# resistors, M1 and M4 through a nodal solution of the same circuit, for which the paper prints no complex form.

STUDY_KEYS = ("supply", "power", "source_resistance", "frequency", "gain_db", "chosen_local_loop_gain",
              "cg_drain_source", "gnd_bond_wires", "vdd_bond_wires", "overdrive", "noise_ratio", "gate_length",
              "oxide_capacitance", "nmos_current_factor", "pmos_current_factor", "overlap_capacitance",
              "junction_capacitance", "pad_capacitance", "load_capacitance", "bond_wire_inductance",
              "search_low", "search_high", "search_step")


def check_study(values):
    missing = [key for key in STUDY_KEYS if key not in values]
    if missing:
        raise ValueError(f"study values lack {', '.join(missing)}")
    for key in STUDY_KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"study value {key} must be a positive number, not {value!r}")


def _currents(values, local_loop_gain):
    V_ov, R_s = values["overdrive"], values["source_resistance"]
    steering = (local_loop_gain - 1.0) / 2.0
    if steering < 0:
        raise ValueError(f"A_VM {local_loop_gain} below 1 needs a negative steering current")
    I_2 = common_gate_current(V_ov, R_s, local_loop_gain)
    I_1 = values["power"] / values["supply"] - I_2
    I_3 = I_1 / (1.0 + steering)
    return I_1, I_2, I_3, steering * I_3


def study_circuit(values, local_loop_gain):
    """The small-signal circuit and resistors of the Fig. 11 study at one A_VM."""
    check_study(values)
    V_ov, R_s, L = values["overdrive"], values["source_resistance"], values["gate_length"]
    I_1, I_2, I_3, I_4 = _currents(values, local_loop_gain)
    g_m1, g_m2, g_m3, g_m4 = (2.0 * current / V_ov for current in (I_1, I_2, I_3, I_4))

    # resistors keep their voltages
    _, I_2_chosen, _, _ = _currents(values, values["chosen_local_loop_gain"])
    gain = 10.0 ** (values["gain_db"] / 20.0)
    V_L1 = gain * R_s / 2.0 * I_2_chosen
    V_b = values["supply"] - values["cg_drain_source"] - V_L1
    if V_b <= 0:
        raise ValueError(f"R_L1's {V_L1:.3f} V and M2's drain-source voltage leave nothing for R_b")
    R_L1 = V_L1 / I_2
    R_b = V_b / I_2
    R_L2 = balanced_load(R_L1, g_m1, g_m4, R_s)

    # square-law widths and their capacitances
    def device(current, factor):
        width = 2.0 * current * L / (factor * V_ov ** 2)
        overlap = width * values["overlap_capacitance"]
        return {"C_gs": 2.0 / 3.0 * width * L * values["oxide_capacitance"] + overlap, "C_gd": overlap,
                "C_db": width * values["junction_capacitance"]}

    M1, M2, M3 = (device(current, values["nmos_current_factor"]) for current in (I_1, I_2, I_3))
    M4 = device(I_4, values["pmos_current_factor"])
    C_X = M1["C_gs"] + M4["C_gs"] + (1.0 + local_loop_gain) * (M1["C_gd"] + M4["C_gd"]) + values["pad_capacitance"]
    C_M = node_m_capacitance(M1["C_gd"], M4["C_gd"], M1["C_db"], M4["C_db"], M3["C_gs"])
    wire = values["bond_wire_inductance"]
    circuit = SmallSignal(g_m1=g_m1, g_m2=g_m2, g_m3=g_m3, g_m4=g_m4, R_s=R_s, R_L1=R_L1, R_L2=R_L2, C_X=C_X, C_M=C_M,
                          C_out_p=values["load_capacitance"] + M2["C_db"] + M2["C_gd"],
                          C_out_n=values["load_capacitance"] + M3["C_db"] + M3["C_gd"],
                          L_gnd=wire / values["gnd_bond_wires"], L_vdd=wire / values["vdd_bond_wires"])
    return circuit, R_b


def study_noise(values, local_loop_gain, phase=True, nodal_cascode=False):
    """F - 1 term by term at the study's frequency, normalised to the source.

    phase=False drops every capacitance and inductance. nodal_cascode takes M3 from the nodal solution instead
    of (C2).
    """
    circuit, R_b = study_circuit(values, local_loop_gain)
    if not phase:
        circuit = circuit.without_phase()
    frequency = values["frequency"]
    gamma = values["noise_ratio"]
    omega = _omega(frequency)

    # densities over 4kT, in A^2/Hz per kelvin-joule
    source = abs(nodal_output(circuit, frequency, {"X": 1.0})) ** 2 / circuit.R_s
    if nodal_cascode:
        cascode = nodal_output(circuit, frequency, {"M": 1.0, "outn": -1.0})
    else:
        cascode = cascode_noise_transfer_at(circuit, frequency)
    outputs = {
        # a bond wire in the source returns part of the device's own noise current, as it does its signal
        "M1": (nodal_output(circuit, frequency, {"M": -1.0 / (1.0 + 1j * circuit.g_m1 * omega * circuit.L_gnd)}),
               gamma * circuit.g_m1),
        "M4": (nodal_output(circuit, frequency, {"M": 1.0 / (1.0 + 1j * circuit.g_m4 * omega * circuit.L_vdd)}),
               gamma * circuit.g_m4),
        "M2": (cg_noise_transfer_at(circuit, frequency), gamma * circuit.g_m2),
        "M3": (cascode, gamma * circuit.g_m3),
        "R_b": (nodal_output(circuit, frequency, {"X": 1.0}), 1.0 / R_b),
        "R_L1": (nodal_output(circuit, frequency, {"outp": 1.0}), 1.0 / circuit.R_L1),
        "R_L2": (nodal_output(circuit, frequency, {"outn": 1.0}), 1.0 / circuit.R_L2),
    }
    return {name: abs(output) ** 2 * density / source for name, (output, density) in outputs.items()}


def least(pairs):
    """The (key, value) pair of least value; the first of equal values wins."""
    found = None
    for key, value in pairs:
        if not math.isfinite(value):
            raise ValueError(f"value {value} at {key} is not finite")
        if found is None or value < found[1]:
            found = (key, value)
    if found is None:
        raise ValueError("nothing to choose from")
    return found


def search_grid(values):
    low, high, step = values["search_low"], values["search_high"], values["search_step"]
    count = round((high - low) / step)
    if count < 1:
        raise ValueError(f"search range {low} to {high} holds no step of {step}")
    return [low + index * (high - low) / count for index in range(count + 1)]


def optimum_local_loop_gain(values, phase=True, nodal_cascode=False):
    """(14) by search: the A_VM of least noise factor over the study's grid, and that noise factor."""
    check_study(values)
    return least((gain, 1.0 + sum(study_noise(values, gain, phase, nodal_cascode).values())) for gain in search_grid(values))
