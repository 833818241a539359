import dataclasses
import json

import pytest

from cauldron_lna import cell, devices, netlist, paper, predict, sizing

from conftest import CASES, ROOT

DESIGN = ROOT / "designs" / "lna.toml"
# (6) with the built A_VM and Q2's table g_m: Q2's current comes in steps of one pMOS mirror unit a replica
# unit (about 4 % of Q2's current), and the sizer takes the step of least reflection over the band
MATCH_TOLERANCE = 0.06


@pytest.fixture(scope="module")
def targets():
    return sizing.load_targets(DESIGN)


@pytest.fixture(scope="module")
def sized(targets):
    found, trail = sizing.size(targets)
    return found


def test_design_targets_read(targets):
    assert targets.band == (0.3e9, 2.4e9)
    assert targets.supply == (1.14, 1.2, 1.26)
    assert targets.output_load == 100e-15 and targets.input_load == 150e-15


@pytest.mark.parametrize("case, key", [("lna_garbled.toml", "goals.nf_db"), ("lna_missing_key.toml", "goals.gain_db")])
def test_a_garbled_or_incomplete_design_names_the_key(case, key):
    with pytest.raises(sizing.DesignError, match=key.replace(".", r"\.")):
        sizing.load_targets(CASES / case)


def test_a_missing_design_file_fails():
    with pytest.raises(sizing.DesignError, match="no such file"):
        sizing.load_targets(CASES / "nothing.toml")


def test_matching_holds(sized):
    q2 = devices.npn_unit(sized.I_2 / sized.q2_units, "typ", 27.0, vce=0.9)
    product = q2.g_m * sized.q2_units * (1 + sized.local_loop_gain) * sized.source
    print(f"g_m2 (1 + A_VM) R_s = {product:.3f} with A_VM {sized.local_loop_gain:.3f}")
    assert product == pytest.approx(1.0, abs=MATCH_TOLERANCE)


def test_balance_holds_at_the_low_band_edge(sized, targets):
    _, _, y_1, y_4, _ = predict.paths(predict.Solution(predict.small_signal(sized), targets.band[0]))
    error = paper.balance_error(sized.R_L1, sized.R_L2, abs(y_1), abs(y_4), sized.source)
    assert abs(error) < sizing.BALANCE_TOLERANCE


def test_headroom_holds_at_every_corner(sized, targets):
    failed = sizing.headroom_failures(sized, targets.supply)
    assert not failed, [(check.name, round(check.margin, 3), str(corner)) for check, corner in failed]


def test_record_says_which_cg_device_and_why(sized):
    assert sized.cg_device == "npn13g2"
    assert "holds every check" in sized.cg_reason and "1.14 V -40 C" in sized.cg_reason


def test_nmos_cg_device_where_the_npn_cannot_hold():
    targets = sizing.load_targets(CASES / "lna_high_x.toml")
    device, reason, _, (found, _) = sizing.choose_cg_device(targets, 14)
    print(reason)
    assert device == found.cg_device == "nmos"
    assert "Q2 base source misses by" in reason


def test_the_nmos_cg_design_misses_the_gain_goal():
    # a weakness, not a choice: the nMOS CG fallback's gain falls to about 15.4 dB at slow_hot
    with pytest.raises(sizing.DesignError, match=r"goals\.gain_db 17 dB is not met.*slow_hot"):
        sizing.size(sizing.load_targets(CASES / "lna_high_x.toml"))


def test_a_budget_just_under_the_design_fails(sized, targets):
    tight = dataclasses.replace(targets, current_ma=sized.supply_current - 0.01)
    with pytest.raises(sizing.DesignError, match=r"budget\.current_ma"):
        sizing.size(tight)


def test_an_nf_goal_out_of_reach_fails():
    with pytest.raises(sizing.DesignError, match=r"goals\.nf_db 2 dB is not met"):
        sizing.size(sizing.load_targets(CASES / "lna_unreachable_nf.toml"))


def test_every_mirror_source_is_whole_units(sized):
    found = cell.arrays(sized)
    for role in ("nref", "npf", "n4", "pref", "pq1", "pq2", "pm3"):
        assert isinstance(found[role].units, int) and found[role].units >= 1


def test_record_round_trip(sized, tmp_path):
    path = cell.write(sized, tmp_path / "sizing.json")
    assert cell.read(path) == sized


def test_garbled_or_incomplete_record_fails(sized, tmp_path):
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(cell.DesignError, match="not valid JSON"):
        cell.read(tmp_path / "garbled.json")
    record = sized.to_json()
    del record["R_L2"]
    (tmp_path / "short.json").write_text(json.dumps(record))
    with pytest.raises(cell.DesignError, match="missing R_L2"):
        cell.read(tmp_path / "short.json")
    with pytest.raises(cell.DesignError, match="run cauldron-lna size"):
        cell.read(tmp_path / "none.json")


def test_a_gain_goal_out_of_reach_fails():
    with pytest.raises(sizing.DesignError, match=r"goals\.gain_db 25 dB is not met"):
        sizing.size(sizing.load_targets(CASES / "lna_gain_goal.toml"))


def test_goals_hold_at_every_corner(sized, targets):
    for name, (nf, gain) in sizing.goal_figures(sized, targets).items():
        assert nf <= targets.nf_goal_db and gain >= targets.gain_goal_db, name


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_of_the_goals_in_either_order(order):
    goals = dict(list({"tt": (2.7, 19.4), "slow_hot": (3.4, 17.6), "fast_cold": (2.1, 22.0)}.items())[::order])
    assert sizing.worst_noise(goals) == ("slow_hot", 3.4)
    assert sizing.least_gain_of(goals) == ("slow_hot", 17.6)
    swapped = dict(list({"tt": (3.6, 17.1), "slow_hot": (3.4, 17.6)}.items())[::order])
    assert sizing.worst_noise(swapped) == ("tt", 3.6)
    assert sizing.least_gain_of(swapped) == ("tt", 17.1)


def test_arrays_hold_the_sized_values(sized):
    # segment lengths and square sides sit on the 5 nm grid, which moves a value by well under 0.5 %
    found = cell.arrays(sized)
    for role, ohm in (("rl1", sized.R_L1), ("rl2", sized.R_L2), ("rb", sized.R_b), ("rb1", sized.R_B1),
                      ("rq1r", sized.R_Q1_replica), ("rm1", sized.R_M1), ("rm2", sized.R_M2)):
        assert netlist.resistance(found[role]) == pytest.approx(ohm, rel=5e-3), role
    for role, farad in (("c1", sized.C_1), ("cg3", sized.gate_decoupler), ("cq1r", sized.replica_bypass)):
        assert netlist.capacitance(found[role]) * 1e-15 == pytest.approx(farad, rel=5e-3), role
