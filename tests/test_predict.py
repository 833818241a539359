import json
import math

import pytest

from cauldron_lna import devices, predict, sizing
from cauldron_lna.predict import GROUND, Circuit

from conftest import ROOT

V_T = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def sized():
    return sizing.size(sizing.load_targets(ROOT / "designs" / "lna.toml"))[0]


@pytest.mark.parametrize("frequency", [0.3e9, 2.4e9])
def test_outn_through_the_balance_equals_the_nodal_solution(sized, frequency):
    solution = predict.Solution(predict.small_signal(sized), frequency)
    point = predict.point(solution)
    assert point.outn == pytest.approx(solution.v("outn") / solution.v("in"), rel=1e-9)
    assert point.outp == pytest.approx(solution.v("outp") / solution.v("in"), rel=1e-9)


def test_reflection_of_a_matched_resistor():
    circuit = Circuit([], 300.0)
    circuit.add("source", "R", "src", GROUND, 50.0, False)
    circuit.add("block", "C", "src", "in", 1.0)
    circuit.add("rb", "R", "in", GROUND, 50.0, True)
    for node in ("outp", "outn"):
        circuit.add("load", "R", node, GROUND, 1.0, True)
    circuit.add("q", "G", "outp", GROUND, "in", GROUND, 1.0)
    solution = predict.Solution(circuit, 1e9)
    assert abs(2 * solution.v("src") - 1) < 1e-6


def _single_npn(current=1e-3):
    """Q1 alone, its base driven straight from a 1 V source through R_s, its collector into a load."""
    unit = devices.Bipolar(current_ma=current * 1e3, vbe=0.8, beta=1e9, g_m=current / V_T, r_b=1e-6, r_e=1e-6,
                           c_pi=1e-21, c_mu=1e-21, c_cs=1e-21, g_o=1e-15)
    circuit = Circuit([], 300.15)
    circuit.add("source", "R", "src", GROUND, 50.0, False)
    circuit.add("block", "R", "src", "b", 1e-6, False)
    circuit.add("pad", "R", "b", GROUND, 1e15, False)
    circuit.add("in", "R", "b", "in", 1e-6, False)
    predict._npn(circuit, "q1", "m", "in", GROUND, unit, 1)
    circuit.add("load", "R", "m", GROUND, 100.0, True)
    circuit.add("load", "R", "m", "outp", 1e-6, False)
    circuit.add("load", "R", "outn", GROUND, 1.0, True)
    return circuit


def test_iip3_of_a_bare_junction_by_hand():
    # a junction's cubic term puts IIP3 at an amplitude of sqrt(8) V_T, and the source's available power of
    # an EMF E is E^2 / (8 R_s); the source's 50 ohm carries no base current here
    hand = 10 * math.log10((8 * V_T**2) / (8 * 50.0) / 1e-3)
    found = predict.circuit_iip3_dbm(_single_npn(), 1e6)
    print(f"IIP3 {found:.2f} dBm against {hand:.2f} dBm by hand")
    assert found == pytest.approx(hand, abs=0.05)


def test_iip3_of_the_design_is_near_the_plans_estimate(sized):
    # the plan's estimate from Q1's cubic term alone is near -4.5 dBm at tt with Q1 at 1.6 mA; a factor of 2
    # in a_3 or in the junction swing moves it by 3 or 9 dB
    found = predict.iip3_dbm(sized)
    print(f"IIP3 {found:.2f} dBm with Q1 at {sized.I_1:.2f} mA")
    assert -9 < found < -3


def test_noise_terms_name_the_largest(sized):
    terms = predict.noise_terms(sized, 0.3e9)
    assert max(terms, key=terms.get) == "q1"
    assert set(("q1", "rl1", "rl2", "rb", "rb1", "m4")) <= set(terms)


def test_a_singular_circuit_fails():
    circuit = Circuit([], 300.0)
    circuit.add("source", "R", "src", GROUND, 50.0, False)
    circuit.add("x", "C", "outp", "outn", 1e-15)
    circuit.add("y", "C", "in", "outp", 0.0)
    with pytest.raises(predict.PredictError):
        predict.Solution(circuit, 1e9)


# THE PRINTED TABLE
# Its rows are the span's two ends and six points evenly over the design file's band, edges included.

def test_table_rows_are_the_span_and_the_design_band():
    assert predict.table_frequencies((0.3e9, 2.4e9)) == pytest.approx(
        [0.1e9, 0.3e9, 0.72e9, 1.14e9, 1.56e9, 1.98e9, 2.4e9, 5.0e9], rel=1e-12)
    wide = sizing.load_targets(ROOT / "tests" / "cases" / "lna_wide.toml").band
    rows = predict.table_frequencies(wide)
    assert rows[1] == wide[0] and rows[-2] == wide[1] and (rows[0], rows[-1]) == (0.1e9, 5.0e9)


@pytest.mark.parametrize("band", [(2.4e9, 0.3e9), (0.05e9, 2.4e9), (0.3e9, 5.5e9), (1e9, 1e9)])
def test_table_refuses_a_band_outside_its_span(band):
    with pytest.raises(predict.PredictError, match="not an interval"):
        predict.table_frequencies(band)


def test_built_record_tabulates_the_design_files_band():
    record = json.loads((ROOT / "build" / "lna" / "sizing.json").read_text())
    band = sizing.load_targets(ROOT / "designs" / "lna.toml").band
    assert tuple(record["band"]) == band
    rows = [row["frequency"] for row in record["predicted_tt"]]
    assert rows == predict.table_frequencies(band)
    assert band[0] in rows and band[1] in rows
