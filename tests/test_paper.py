import math
import tomllib

import pytest

from cauldron_lna import headroom, paper
from conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def facts():
    return load(FIXTURES / "paper.toml")


@pytest.fixture(scope="module")
def study():
    return load(CASES / "paper_0p13um.toml")


@pytest.fixture(scope="module")
def first_cut():
    return paper.SmallSignal(**load(CASES / "first_cut.toml"))


# HAND CALCULATIONS, ONE POINT EACH
# R_s 50 ohm, A_VM 2.5, g_m1 44 mS, g_m4 8 mS, g_m3 18 mS, R_L1 280 ohm, R_L2 110 ohm, R_b 1 kOhm

def test_matching():
    assert paper.matching_transconductance(50.0, 2.5) == pytest.approx(1 / 175)
    assert paper.input_resistance(1 / 175, 2.5) == pytest.approx(50.0)


def test_gain_and_balance():
    assert paper.voltage_gain(280.0, 110.0, 44e-3, 8e-3, 50.0) == pytest.approx(5.6 + 5.72)
    assert paper.balanced_gain(280.0, 50.0) == pytest.approx(11.2)
    # CG 5.6 against CS 5.72
    assert paper.balance_error(280.0, 110.0, 44e-3, 8e-3, 50.0) == pytest.approx(-0.12 / 5.66)
    assert paper.balanced_load(280.0, 44e-3, 8e-3, 50.0) == pytest.approx(280 / (50 * 0.052))
    assert paper.imbalance_db(-0.12 / 5.66) == pytest.approx(20 * math.log10(5.6 / 5.72))


def test_balance_error_has_a_sign():
    low = paper.balance_error(280.0, 100.0, 44e-3, 8e-3, 50.0)
    high = paper.balance_error(280.0, 120.0, 44e-3, 8e-3, 50.0)
    assert low > 0 > high
    assert paper.balanced_load(280.0, 8e-3, 44e-3, 50.0) == paper.balanced_load(280.0, 44e-3, 8e-3, 50.0)


def test_local_loop_gain():
    assert paper.local_loop_gain(52e-3, 18e-3) == pytest.approx(52 / 18)
    # M3's body effect and output conductance, about 15 % together
    assert paper.local_loop_gain(52e-3, 18e-3, 2.2e-3, 0.5e-3) == pytest.approx(52 / 20.7)
    assert paper.local_loop_gain_from_steering(0.75) == pytest.approx(2.5)
    assert paper.local_loop_gain_from_currents(1.75, 0.75, 1.0, 0.2, 0.2, 0.2) == pytest.approx(2.5)
    assert paper.local_loop_gain_from_currents(1.75, 0.75, 1.0, 0.2, 0.1, 0.2) == pytest.approx(3.25)
    assert paper.local_loop_gain_from_matching(1 / 175, 50.0) == pytest.approx(2.5)
    assert paper.common_gate_current(0.2, 50.0, 2.5) == pytest.approx(0.2 / 350)


def test_node_m_bandwidth():
    assert paper.node_m_capacitance(10e-15, 20e-15, 30e-15, 40e-15, 300e-15) == pytest.approx(400e-15)
    assert paper.node_m_bandwidth(18e-3, 400e-15) == pytest.approx(4.5e10)


def test_loop_transmission():
    # matched, T = A_VM / (A_VM + 2)
    assert paper.loop_transmission(1 / 175, 50.0, 45e-3, 18e-3) == pytest.approx(2.5 / 4.5)
    assert paper.loop_transmission(1 / 175, 50.0, 45e-3, 18e-3) == pytest.approx((50 / 175) / (1 + 50 / 175) * 2.5)


def test_appendix_a_transfers():
    T = 2.5 / 4.5
    assert paper.cs_noise_transfer(T, 280.0, 110.0, 52e-3, 50.0) == pytest.approx((T * 280 / 2.6 + 110) / (1 + T))
    assert paper.cg_noise_transfer(280.0, 110.0, 52e-3, 50.0) == pytest.approx(0.5 * (280 - 286))
    assert paper.cascode_noise_transfer(T, 280.0, 110.0, 52e-3, 50.0) == pytest.approx(T / (1 + T) * (280 / 2.6 - 110))
    assert paper.signal_transfer(280.0, 110.0, 52e-3, 50.0) == pytest.approx(0.5 * (5.6 + 5.72))
    # balanced, (A5) reduces to R_L2 as (A6) says
    assert paper.cs_noise_transfer(T, 286.0, 110.0, 52e-3, 50.0) == pytest.approx(110.0)


def test_noise_factor_terms():
    terms = paper.noise_terms(44e-3, 8e-3, 18e-3, 280.0, 110.0, 1000.0, 50.0, 2.5, 0.1)
    assert terms["M1"] == pytest.approx(44e-3 / (0.052 ** 2 * 50))
    assert terms["M4"] == pytest.approx(8e-3 / (0.052 ** 2 * 50))
    assert terms["R_L2"] == pytest.approx(1 / (50 * 0.052 ** 2 * 110))
    assert terms["R_b"] == pytest.approx(0.05)
    assert terms["R_L1"] == pytest.approx(50 / 280)
    assert terms["M3"] == pytest.approx(0.01 / (4 * 50 * 18e-3 * 3.5 ** 2))
    assert terms["M2"] == pytest.approx(0.01 / (4 * 3.5))
    assert paper.noise_factor(44e-3, 8e-3, 18e-3, 280.0, 110.0, 1000.0, 50.0, 2.5, 0.1) == pytest.approx(1 + sum(terms.values()))
    halved = paper.noise_terms(44e-3, 8e-3, 18e-3, 280.0, 110.0, 1000.0, 50.0, 2.5, 0.1, noise_ratios=(0.5, 1, 1, 1))
    assert halved["M1"] == pytest.approx(terms["M1"] / 2)


def test_resistor_noise():
    assert paper.resistor_noise(50.0, 150.0, 150.0) == pytest.approx(2 / 3)
    assert paper.resistor_noise(50.0, 100.0, 200.0) > paper.resistor_noise_bound(50.0, 300.0)


# APPENDIX C

def test_c1_equals_a_nodal_solution(first_cut):
    for frequency in (0.3e9, 2.4e9, 5e9):
        nodal = paper.nodal_output(first_cut, frequency, {"outp": -1.0, "X": 1.0})
        assert abs(paper.cg_noise_transfer_at(first_cut, frequency)) == pytest.approx(abs(nodal), rel=1e-9)


def test_c1_with_bond_wires_equals_a_nodal_solution(first_cut):
    wired = paper.SmallSignal(**{**first_cut.__dict__, "L_gnd": 0.33e-9, "L_vdd": 1e-9})
    nodal = paper.nodal_output(wired, 4e9, {"outp": -1.0, "X": 1.0})
    assert abs(paper.cg_noise_transfer_at(wired, 4e9)) == pytest.approx(abs(nodal), rel=1e-9)


def test_c2_equals_a_nodal_solution_without_c_m(first_cut):
    quiet = paper.SmallSignal(**{**first_cut.__dict__, "C_M": 0.0})
    nodal = paper.nodal_output(quiet, 2.4e9, {"M": 1.0, "outn": -1.0})
    assert abs(paper.cascode_noise_transfer_at(quiet, 2.4e9)) == pytest.approx(abs(nodal), rel=1e-9)


def test_c2_leaves_out_what_c_m_returns(first_cut):
    # the nodal solution carries j w C_M / y_m3 * Z_L2 on the outn side besides (C2), whose sign is the opposite
    frequency = 2.4e9
    omega = 2 * math.pi * frequency
    y_m3 = first_cut.g_m3 + 1j * omega * first_cut.C_M
    Z_L2 = first_cut.R_L2 / (1 + 1j * omega * first_cut.R_L2 * first_cut.C_out_n)
    nodal = paper.nodal_output(first_cut, frequency, {"M": 1.0, "outn": -1.0})
    printed = paper.cascode_noise_transfer_at(first_cut, frequency)
    assert abs(nodal) == pytest.approx(abs(printed - 1j * omega * first_cut.C_M / y_m3 * Z_L2), rel=1e-9)
    assert abs(abs(nodal) - abs(printed)) > 0.1 * abs(printed)


def test_low_frequency_limits_are_appendix_a(first_cut):
    quiet = first_cut.without_phase()
    G_CS = quiet.g_m1 + quiet.g_m4
    T = paper.loop_transmission(quiet.g_m2, quiet.R_s, G_CS, quiet.g_m3)
    assert paper.loop_transmission_at(quiet, 1e6) == pytest.approx(T)
    assert abs(paper.nodal_output(quiet, 1e6, {"M": 1.0})) == pytest.approx(
        paper.cs_noise_transfer(T, quiet.R_L1, quiet.R_L2, G_CS, quiet.R_s))
    assert abs(paper.nodal_output(quiet, 1e6, {"M": 1.0, "outn": -1.0})) == pytest.approx(
        abs(paper.cascode_noise_transfer(T, quiet.R_L1, quiet.R_L2, G_CS, quiet.R_s)))


def test_a10_and_a19_when_matched(first_cut):
    A_VM = (first_cut.g_m1 + first_cut.g_m4) / first_cut.g_m3
    matched = paper.SmallSignal(**{**first_cut.without_phase().__dict__, "g_m2": paper.matching_transconductance(50.0, A_VM)})
    G_CS = matched.g_m1 + matched.g_m4
    # a volt of source through R_s is 1/R_s amps into X
    signal = paper.nodal_output(matched, 1e6, {"X": 1 / 50.0})
    assert abs(signal) == pytest.approx(paper.signal_transfer(matched.R_L1, matched.R_L2, G_CS, 50.0))
    assert abs(paper.nodal_output(matched, 1e6, {"X": 1.0, "outp": -1.0})) == pytest.approx(
        abs(paper.cg_noise_transfer(matched.R_L1, matched.R_L2, G_CS, 50.0)))


def test_corrected_c10_against_c1_at_2_4_ghz(first_cut):
    true = paper.path_phase_difference(first_cut, 2.4e9)
    corrected = paper.phase_difference(first_cut, 2.4e9)
    print(f"phase mismatch at 2.4 GHz: (C1) {true:.1f} deg, corrected (C10) {corrected:.1f} deg")
    assert corrected == pytest.approx(true, abs=0.1)
    # the copy's load poles, + phi_L1 - phi_L2, miss by more than 20 degrees
    omega = 2 * math.pi * 2.4e9
    phi_L1 = math.degrees(math.atan(omega * first_cut.R_L1 * first_cut.C_out_p))
    phi_L2 = math.degrees(math.atan(omega * first_cut.R_L2 * first_cut.C_out_n))
    printed = corrected + 2 * (phi_L1 - phi_L2)
    assert abs(printed - true) > 20


def test_bandwidths():
    assert paper.node_x_bandwidth(50.0, 100e-15, 50e-15, 10e-15, 5e-15, 150e-15, 2.5) == pytest.approx(
        1 / (50 * (100 + 50 + 3.5 * 15 + 150) * 1e-15))
    assert paper.bond_wire_bandwidth(50e-3, 0.5e-9) == pytest.approx(4e10)
    assert paper.bond_wire_bandwidth(50e-3, 0.0) == math.inf
    assert paper.outp_bandwidth(280.0, 100e-15, 20e-15, 20e-15) == pytest.approx(1 / (280 * 140e-15))
    assert paper.outn_bandwidth(110.0, 100e-15, 60e-15, 40e-15) == pytest.approx(1 / (110 * 200e-15))


def test_nodal_refuses_an_unknown_node(first_cut):
    with pytest.raises(ValueError, match="no node"):
        paper.nodal_output(first_cut, 1e9, {"Y": 1.0})


# THE PAPER'S TWO CHECKS

def test_worked_example_of_section_2b(facts):
    example = facts["worked_example"]
    current, resistance_sum, resistor_noise = headroom.worked_example(
        example["supply"], example["overdrive"], example["drain_source"], example["transconductance"],
        example["source_resistance"])
    assert current == pytest.approx(example["current"])
    assert resistance_sum == pytest.approx(example["resistance_sum"])
    assert resistor_noise == pytest.approx(example["resistor_noise"], abs=0.005)


@pytest.mark.parametrize("bad", ["supply", "overdrive", "transconductance"])
def test_worked_example_refuses_bad_input(bad):
    inputs = {"supply": 1.2, "overdrive": 0.2, "drain_source": 0.3, "transconductance": 20e-3, "R_s": 50.0}
    inputs[bad] = -inputs[bad]
    with pytest.raises(ValueError, match=bad):
        headroom.worked_example(**inputs)


def test_worked_example_without_room():
    with pytest.raises(ValueError, match="leave nothing"):
        headroom.worked_example(1.2, 0.2, 0.6, 20e-3, 50.0)


def test_optimum_local_loop_gain_near_2_5(facts, study):
    gain, factor = paper.optimum_local_loop_gain(study)
    print(f"optimum A_VM {gain:.2f} at 4 GHz, NF {10 * math.log10(factor):.2f} dB (paper: near {facts['optimum']['local_loop_gain']})")
    assert study["frequency"] == facts["optimum"]["frequency"]
    assert 2.0 <= gain <= 3.0


def test_without_phase_terms_the_optimum_runs_to_the_top(study):
    gain, _ = paper.optimum_local_loop_gain(study, phase=False)
    assert gain == pytest.approx(study["search_high"])


def test_study_holds_its_conditions(study):
    for gain in (1.5, 2.5, 4.0):
        circuit, _ = paper.study_circuit(study, gain)
        assert paper.local_loop_gain(circuit.g_m1 + circuit.g_m4, circuit.g_m3) == pytest.approx(gain)
        assert paper.input_resistance(circuit.g_m2, gain) == pytest.approx(50.0)
        assert paper.balance_error(circuit.R_L1, circuit.R_L2, circuit.g_m1, circuit.g_m4, 50.0) == pytest.approx(0.0, abs=1e-12)
        # at low frequency the balance cancels M2 and M3
        low = paper.study_noise({**study, "frequency": 1e3}, gain)
        assert low["M2"] == pytest.approx(0.0, abs=1e-6) and low["M3"] == pytest.approx(0.0, abs=1e-6)
    # constant power
    currents = [sum(paper._currents(study, gain)[:2]) for gain in (1.5, 4.0)]
    assert currents[0] == pytest.approx(currents[1]) == pytest.approx(6e-3)


@pytest.mark.parametrize("gain", [1.5, 2.5, 4.0])
def test_study_noise_is_the_papers_noise_factor_at_low_frequency(study, gain):
    # Without phase terms and at 1 kHz the study's nodal noise must equal (10) term by term, in absolute value.
    circuit, R_b = paper.study_circuit(study, gain)
    low = paper.study_noise({**study, "frequency": 1e3}, gain, phase=False)
    ratio = study["noise_ratio"]
    hand = paper.noise_terms(circuit.g_m1, circuit.g_m4, circuit.g_m3, circuit.R_L1, circuit.R_L2, R_b, circuit.R_s,
                             gain, 0.0, noise_ratios=(ratio,) * 4)
    for name in ("M1", "M4", "R_b", "R_L1", "R_L2"):
        assert low[name] == pytest.approx(hand[name], rel=1e-6), name
    assert low["R_L1"] == pytest.approx(50.0 / circuit.R_L1, rel=1e-6)


def test_study_refuses_missing_and_garbled_values(study):
    reduced = dict(study)
    del reduced["overdrive"]
    with pytest.raises(ValueError, match="overdrive"):
        paper.optimum_local_loop_gain(reduced)
    with pytest.raises(ValueError, match="pad_capacitance"):
        paper.optimum_local_loop_gain({**study, "pad_capacitance": "200f"})
    with pytest.raises(ValueError, match="below 1"):
        paper.study_circuit(study, 0.5)


def test_least_in_both_orders():
    assert paper.least([(1.0, 3.0), (2.0, 2.0)]) == (2.0, 2.0)
    assert paper.least([(2.0, 2.0), (1.0, 3.0)]) == (2.0, 2.0)
    with pytest.raises(ValueError, match="nothing"):
        paper.least([])
    with pytest.raises(ValueError, match="not finite"):
        paper.least([(1.0, math.nan)])


def test_command_prints_both_checks(capsys, monkeypatch):
    from cauldron_lna import cli

    monkeypatch.chdir(ROOT)
    assert cli.main(["paper"]) == 0
    printed = capsys.readouterr().out
    assert "Worked example of Section II-B" in printed and "300.0 ohm" in printed
    assert "Optimum local loop gain at 4 GHz" in printed and "A_VM 2.11" in printed
    assert "the top of the search" in printed


def test_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    from cauldron_lna import cli

    assert cli.main(["paper", "--values", str(tmp_path / "none.toml")]) == 2
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("overdrive = 0.2\n")
    assert cli.main(["paper", "--values", str(garbled), "--facts", str(FIXTURES / "paper.toml")]) == 2
    assert "lack" in capsys.readouterr().err


def test_singular_circuit_fails():
    with pytest.raises(ValueError, match="singular"):
        paper.solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 0.0])
