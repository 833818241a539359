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


def test_matching_holds(sized, targets):
    # The sizer takes the step of least reflection with the layout's capacitance at X, which asks more g_m
    # at the top of the band; matched on the schematic's circuit, the same design holds (6) to a step.
    schematic = sizing._match(sized, targets, wiring=False)
    for name, design in (("with the layout's capacitance", sized), ("on the schematic", schematic)):
        q2 = devices.npn_unit(design.I_2 / design.q2_units, "typ", 27.0, vce=0.9)
        product = q2.g_m * design.q2_units * (1 + design.local_loop_gain) * design.source
        print(f"{name}: g_m2 (1 + A_VM) R_s = {product:.3f} with A_VM {design.local_loop_gain:.3f}")
    assert product == pytest.approx(1.0, abs=MATCH_TOLERANCE)

    def reflection(design):
        return max(abs(point.gamma) for point in predict.sweep(design, targets.band))

    assert reflection(sized) <= reflection(schematic)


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
    for name, found in sizing.goal_figures(sized, targets).items():
        print(f"{name:15} {found}")
        assert found.gain_db >= targets.gain_goal_db, name
        if name in sizing.CORNERS:
            assert found.nf_db <= targets.nf_goal_db and found.phase_deg <= targets.phase_goal_deg, name


def figures(*rows):
    return {name: sizing.Figures(*values) for name, values in rows}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_of_the_goals_in_either_order(order):
    goals = figures(*[("tt", (2.7, 19.4, 4.2, 0.3)), ("slow_hot", (3.4, 17.6, 4.9, 1.2)),
                      ("fast_cold", (2.1, 22.0, 3.9, 1.3))][::order])
    assert sizing.worst_noise(goals) == ("slow_hot", 3.4)
    assert sizing.least_gain_of(goals) == ("slow_hot", 17.6)
    assert sizing.worst_phase(goals) == ("slow_hot", 4.9)
    assert sizing.worst_imbalance(goals) == ("fast_cold", 1.3)
    swapped = figures(*[("tt", (3.6, 17.1, 5.1, 1.4)), ("slow_hot", (3.4, 17.6, 4.9, 1.2))][::order])
    assert sizing.worst_noise(swapped) == ("tt", 3.6)
    assert sizing.least_gain_of(swapped) == ("tt", 17.1)
    assert sizing.worst_phase(swapped) == ("tt", 5.1)
    assert sizing.worst_imbalance(swapped) == ("tt", 1.4)


# OUTPUT BALANCE

def test_the_cut_keeps_the_headroom_and_meets_the_phase_goal(sized, targets):
    goals = sizing.goal_figures(sized, targets)
    assert sizing.worst_phase(goals)[1] <= targets.phase_goal_deg
    assert not sizing.headroom.failures(sizing.branches(sized), sizing.cold_corners(targets))
    # one unit fewer fails the headroom at the cold corners, or one unit more misses the phase goal
    fewer = sizing.design(targets, sized.q1_units, sized.m3_units - 1, bias=(sized.C_1, sized.R_B1))
    more = sizing.design(targets, sized.q1_units, sized.m3_units + 1, bias=(sized.C_1, sized.R_B1))
    assert (sizing.headroom.failures(sizing.branches(fewer), sizing.cold_corners(targets))
            or sizing.worst_phase(sizing.goal_figures(more, targets))[1] > targets.phase_goal_deg)


def phased(*pairs):
    return {units: (units, figures(("tt", (3.0, 19.0, phase, 0.5)))) for units, phase in pairs}


@pytest.mark.parametrize("order", [1, -1])
def test_the_cut_picks_the_most_units_meeting_the_goal_in_either_order(order):
    tried = dict(list(phased((30, 6.0), (28, 4.9), (26, 4.0)).items())[::order])
    assert sizing.pick_balanced(tried, 5.0)[0] == 28
    # none meets it: the least phase error, whichever way round
    tried = dict(list(phased((30, 7.0), (28, 6.1), (26, 6.5)).items())[::order])
    assert sizing.pick_balanced(tried, 5.0)[0] == 28


@pytest.fixture(scope="module")
def light(targets):
    """50 fF loads, where the cut alone leaves outp leading: the design, its targets and its untrimmed figures."""
    light_targets = dataclasses.replace(targets, output_load=50e-15)
    found, _ = sizing.size(light_targets)
    return found, light_targets, sizing.goal_figures(dataclasses.replace(found, C_trim=0.0), light_targets)


def test_a_trim_within_its_bounds_where_the_cut_falls_short(light):
    found, targets, untrimmed = light
    goals = sizing.goal_figures(found, targets)
    print(f"50 fF loads: M3 {found.m3_units} units, trim {found.C_trim * 1e15:.0f} fF; phase "
          f"{sizing.worst_phase(untrimmed)[1]:.2f} to {sizing.worst_phase(goals)[1]:.2f} degrees, imbalance "
          f"{sizing.worst_imbalance(untrimmed)[1]:.2f} to {sizing.worst_imbalance(goals)[1]:.2f} dB, least gain "
          f"{sizing.least_gain_of(goals)[1]:.2f} dB")
    assert found.C_trim > 0
    assert sizing.worst_phase(untrimmed)[1] > targets.phase_goal_deg >= sizing.worst_phase(goals)[1]
    assert sizing.worst_imbalance(goals)[1] <= max(targets.imbalance_goal_db, sizing.worst_imbalance(untrimmed)[1])
    assert sizing.least_gain_of(goals)[1] >= targets.gain_goal_db + sizing.GAIN_ROOM_DB


def test_no_trim_where_the_phase_goal_is_met(sized, targets):
    goals = sizing.goal_figures(sized, targets)
    assert sizing.trim(targets, sized, goals) == (sized, goals, "")


def test_a_gain_floor_just_over_the_untrimmed_design_stops_the_trim(light):
    found, targets, untrimmed = light
    least = sizing.least_gain_of(untrimmed)[1]
    tight = dataclasses.replace(targets, gain_goal_db=least - sizing.GAIN_ROOM_DB + 0.01)
    trimmed, _, stopped = sizing.trim(tight, dataclasses.replace(found, C_trim=0.0), untrimmed)
    print(stopped)
    assert trimmed.C_trim == 0 and "takes the gain to" in stopped


def test_an_imbalance_bound_just_under_the_first_step_stops_the_trim(light):
    found, targets, untrimmed = light
    first = sizing.goal_figures(dataclasses.replace(found, C_trim=sizing.TRIM_STEP), targets)
    # the bound is the greater of the goal and the untrimmed design's worst, so both sit just under the step's
    bound = sizing.worst_imbalance(first)[1] - 0.01
    lowered = {name: figures._replace(imbalance_db=min(figures.imbalance_db, bound)) for name, figures in untrimmed.items()}
    tight = dataclasses.replace(targets, imbalance_goal_db=bound)
    trimmed, _, stopped = sizing.trim(tight, dataclasses.replace(found, C_trim=0.0), lowered)
    print(stopped)
    assert trimmed.C_trim == 0 and "takes the imbalance to" in stopped


def test_a_phase_goal_out_of_reach_fails_naming_the_goal_and_what_stopped_the_trim(targets):
    with pytest.raises(sizing.DesignError, match=r"goals\.phase_error_deg 0\.5 degrees is not met.*at "
                                                 r"(tt|slow_hot|fast_cold).*where a trim of \d+ fF takes the"):
        sizing.size(dataclasses.replace(targets, phase_goal_deg=0.5))


def test_the_imbalance_goal_never_refuses(targets, sized):
    found, _ = sizing.size(dataclasses.replace(targets, imbalance_goal_db=0.01))
    assert found == sized


def test_arrays_hold_the_sized_values(sized):
    # segment lengths and square sides sit on the 5 nm grid, which moves a value by well under 0.5 %
    found = cell.arrays(sized)
    for role, ohm in (("rl1", sized.R_L1), ("rl2", sized.R_L2), ("rb", sized.R_b), ("rb1", sized.R_B1),
                      ("rq1r", sized.R_Q1_replica), ("rm1", sized.R_M1), ("rm2", sized.R_M2)):
        assert netlist.resistance(found[role]) == pytest.approx(ohm, rel=5e-3), role
    for role, farad in (("c1", sized.C_1), ("cg3", sized.gate_decoupler), ("cq1r", sized.replica_bypass)):
        assert netlist.capacitance(found[role]) * 1e-15 == pytest.approx(farad, rel=5e-3), role
