import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from cauldron_lna import noise, paper

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# one npn13G2 unit at 0.1 mA, hbt_typ, 27 C, V_CE 0.45 V, rounded from the device table
UNIT = SimpleNamespace(g_m=3.29e-3, r_b=93.9, r_e=28.5, beta=801.0, c_pi=3.67e-15, c_mu=2.02e-15, current_ma=0.1)


def first_cut(**changes):
    values = dict(Q1=noise.Npn.from_unit(UNIT, 16), g_m2=1 / 175, I_2=0.17e-3, g_m3=18e-3, g_mb3=2.7e-3, g_ds3=0.0,
                  g_m4=8e-3, R_s=50.0, R_b=1000.0, R_L1=280.0, R_L2=110.0, R_B1=10e3, C_1=2e-12, temperature=16.85)
    values.update(changes)
    return noise.Amplifier(**values)


# R_B1 THROUGH C_1 (finding 9)
# By hand: R_B1's noise current meets R_B1 || Z_q || (Z_C1 + Z_X) at the base, with Z_q Q1's input and Z_X node X
# loaded by R_s, R_b and the matched CG input. Q1 passes g_q (v_b - d v_X) to node M, d being the divider of C_1
# against R_B1 || Z_q, and v_X reaches the output with the whole gain 2 G_CS R_L2. The source's own output is that
# gain times 1 / (R_s Y_X), Y_X counting the C_1 branch. The hand calculation takes the loop as balanced (the
# first cut is 4 % off), which is worth up to 6 % here, so 10 % holds while a factor of 2, C_1 left out or the
# divider dropped fails.

def by_hand(C_1, R_B1, frequency=0.3e9):
    Q1 = noise.Npn.from_unit(UNIT, 16)
    omega = 2 * math.pi * frequency
    g = Q1.intrinsic_transconductance
    y_3 = 18e-3 + 2.7e-3
    miller = 1 + (Q1.g_m + 8e-3) / y_3
    z_pi = 1 / (g / Q1.beta + 1j * omega * (Q1.c_pi + Q1.c_mu * miller))
    Z_q = Q1.r_b + z_pi + (1 + g * z_pi) * Q1.r_e
    g_q = g * z_pi / Z_q
    Z_C1 = 1 / (1j * omega * C_1)
    Z_p = 1 / (1 / R_B1 + 1 / Z_q)
    d = Z_p / (Z_p + Z_C1)
    G_CS = g_q * d + 8e-3
    R_in = 175 / (1 + abs(G_CS) / y_3)
    Y_X = 1 / 50 + 1 / 1000 + 1 / R_in + 1 / (Z_C1 + Z_p)
    Z_X = 1 / (1 / 50 + 1 / 1000 + 1 / R_in)
    v_b = 1 / (1 / R_B1 + 1 / Z_q + 1 / (Z_C1 + Z_X))
    v_X = v_b * Z_X / (Z_C1 + Z_X)
    return abs(g_q * (v_b - d * v_X) / (2 * G_CS) + v_X) ** 2 * abs(50 * Y_X) ** 2 / (R_B1 * 50)


@pytest.mark.parametrize("C_1, R_B1", [(2e-12, 10e3), (1e-12, 5e3)])
def test_bias_resistor_through_c1_by_hand(C_1, R_B1):
    term = noise.noise_terms(first_cut(C_1=C_1, R_B1=R_B1), 0.3e9)["R_B1 through C_1"]
    hand = by_hand(C_1, R_B1)
    print(f"R_B1 term at 0.3 GHz, {C_1 * 1e12:g} pF and {R_B1 / 1e3:g} kOhm: {term:.3f}, by hand {hand:.3f}")
    assert term == pytest.approx(hand, rel=0.10)


def test_bias_resistor_term_falls_with_frequency_and_resistance():
    low = noise.noise_terms(first_cut(), 0.3e9)["R_B1 through C_1"]
    high = noise.noise_terms(first_cut(), 2.4e9)["R_B1 through C_1"]
    larger = noise.noise_terms(first_cut(R_B1=20e3), 0.3e9)["R_B1 through C_1"]
    assert high < low / 10
    assert larger == pytest.approx(low / 2, rel=0.05)


def test_divider_of_c1():
    # with C_1 of 2 pF about 0.9 of Q1's transconductance reaches node M at 0.3 GHz
    through = abs(noise.q1_transconductance(first_cut(), 0.3e9))
    direct = abs(noise.q1_transconductance(first_cut(C_1=1.0), 0.3e9))
    assert 0.85 < through / direct < 0.95
    assert direct == pytest.approx(16 * UNIT.g_m, rel=0.05)


# THE PAPER'S FORM AS A LIMIT
# With Q1 ideal (no r_b or r_e, no base current, C_1 a short, R_B1 open), no R_b loading and every device at 290 K,
# the SG13G2 form must give (10): an npn's collector shot noise 2 q I_C is 4 k T g_m / 2, so gamma/alpha = 1/2.

def ideal(balance_shift=1.0):
    kelvin = 290.0
    g_m1, g_m4, y_3 = 44e-3, 8e-3, 20e-3
    Q1 = noise.Npn(g_m=g_m1, r_b=1e-9, r_e=1e-9, beta=1e12, c_pi=0.0, c_mu=0.0,
                   current=g_m1 * BOLTZMANN_OVER_CHARGE * kelvin)
    A_VM = (g_m1 + g_m4) / y_3
    g_m2 = paper.matching_transconductance(50.0, A_VM)
    R_L2 = paper.balanced_load(280.0, g_m1, g_m4, 50.0) * balance_shift
    amplifier = noise.Amplifier(Q1=Q1, g_m2=g_m2, I_2=g_m2 * BOLTZMANN_OVER_CHARGE * kelvin, g_m3=y_3, g_mb3=0.0,
                                g_ds3=0.0, g_m4=g_m4, R_s=50.0, R_b=1e15, R_L1=280.0, R_L2=R_L2, R_B1=1e15, C_1=1.0,
                                noise_ratio_3=0.7, noise_ratio_4=1.3, temperature=kelvin - 273.15)
    expected = paper.noise_terms(g_m1, g_m4, y_3, 280.0, R_L2, 1e15, 50.0, A_VM,
                                 paper.balance_error(280.0, R_L2, g_m1, g_m4, 50.0), noise_ratios=(0.5, 0.5, 0.7, 1.3))
    return noise.noise_terms(amplifier, 1e6), expected


def test_reduces_to_the_papers_noise_factor():
    terms, expected = ideal()
    assert terms["Q1 collector shot"] == pytest.approx(expected["M1"], rel=1e-4)
    for name in ("M4", "R_L1", "R_L2"):
        assert terms[name] == pytest.approx(expected[name], rel=1e-4)
    for name in ("Q2", "M3", "R_B1 through C_1", "Q1 base shot"):
        assert terms[name] == pytest.approx(0.0, abs=1e-9)


def test_imbalance_brings_back_q2_and_m3():
    # (10) keeps only first order in the balance error, so 10 % here
    terms, expected = ideal(balance_shift=1.1)
    assert terms["Q2"] == pytest.approx(expected["M2"], rel=0.10)
    assert terms["M3"] == pytest.approx(expected["M3"], rel=0.10)
    assert terms["Q2"] > 0 and terms["M3"] > 0


def test_source_is_held_at_290_k():
    cold = noise.noise_terms(first_cut(temperature=-40.0), 0.3e9)["R_L1"]
    hot = noise.noise_terms(first_cut(temperature=85.0), 0.3e9)["R_L1"]
    assert hot / cold == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-9)


def test_local_loop_gain_counts_body_effect():
    with_body = noise.local_loop_gain(first_cut(), 1e6)
    without = noise.local_loop_gain(first_cut(g_mb3=0.0), 1e6)
    # C_mu's Miller factor moves G_CS by a little as well
    assert without / with_body == pytest.approx(20.7 / 18, rel=1e-3)


def test_local_loop_gain_counts_m3_output_conductance():
    # A_VM = G_CS / (g_m3 + g_mb3 + g_ds3): 1 mS of g_ds3 lowers it by 20.7 / 21.7.
    assert first_cut(g_ds3=1e-3).cascode_conductance == pytest.approx(18e-3 + 2.7e-3 + 1e-3, rel=1e-12)
    without = noise.local_loop_gain(first_cut(), 1e6)
    with_output = noise.local_loop_gain(first_cut(g_ds3=1e-3), 1e6)
    assert without / with_output == pytest.approx(21.7 / 20.7, rel=1e-3)


# GARBLED INPUTS

@pytest.mark.parametrize("name", ["R_B1", "C_1", "g_m3", "R_L2"])
def test_refuses_a_negative_element(name):
    with pytest.raises(ValueError, match=name):
        first_cut(**{name: -1.0})


def test_refuses_no_units_and_an_impossible_transconductance():
    with pytest.raises(ValueError, match="at least one unit"):
        noise.Npn.from_unit(UNIT, 0)
    with pytest.raises(ValueError, match="too high"):
        replace(noise.Npn.from_unit(UNIT, 1), g_m=1.0).intrinsic_transconductance


# THE PLAN'S SCHEMATIC BUDGET
# The plan's noise budget comes from a schematic run of the first cut at tt (Q1 16 units at 1.56 mA, C_1 2 pF,
# R_B1 10 kOhm, ideal bias lines): F - 1 = 0.98 at 0.3 GHz, of which R_B1 through C_1 gives 0.14 and Q1's
# collector shot noise 0.20. The form here is held at low frequency but for Q1's input, and its r_b is the
# table's (13 % under the card's sum, as the model divides rbi by qb), so it is compared loosely: a factor of 2
# in any large term fails.
def test_first_cut_budget_against_the_plans_run():
    from cauldron_lna import devices

    q1 = devices.npn_unit(1.56 / 16, "typ", 27.0, 0.45)
    q2 = devices.npn_unit(0.17 / 2, "typ", 27.0, 0.9)
    m3 = devices.nmos_unit(1.16 / 30, "tt", 27.0, vsb=0.45, vds=0.6)
    m4 = devices.pmos_unit(0.4 / 4, "tt", 27.0, vsd=0.75)
    amplifier = noise.Amplifier(Q1=noise.Npn.from_unit(q1, 16), g_m2=2 * q2.g_m, I_2=0.17e-3, g_m3=30 * m3.g_m,
                                g_mb3=30 * m3.g_mb, g_ds3=30 * m3.g_ds, g_m4=4 * m4.g_m, R_s=50.0, R_b=1000.0,
                                R_L1=280.0, R_L2=110.0, R_B1=10e3, C_1=2e-12)
    terms = noise.noise_terms(amplifier, 0.3e9)
    total = sum(terms.values())
    print("first cut at tt, 0.3 GHz: " + ", ".join(f"{name} {value:.3f}" for name, value in terms.items())
          + f"; F - 1 {total:.3f}, NF {10 * math.log10(1 + total):.2f} dB; G_CS "
          + f"{abs(noise.cs_transconductance(amplifier, 0.3e9)) * 1e3:.1f} mS, A_VM {noise.local_loop_gain(amplifier, 0.3e9):.2f}")
    assert terms["R_B1 through C_1"] == pytest.approx(0.14, rel=0.25)
    assert terms["Q1 collector shot"] == pytest.approx(0.20, rel=0.25)
    assert terms["R_L1"] == pytest.approx(0.20, rel=0.25)
    assert total == pytest.approx(0.98, rel=0.15)
