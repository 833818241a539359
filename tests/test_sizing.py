import dataclasses
import json
import re
import types

import pytest

from cauldron_lna import cell, cli, devices, netlist, paper, predict, sizing

from conftest import CASES, ROOT

DESIGN = ROOT / "designs" / "lna.toml"
# (6) with the built A_VM and Q2's table g_m: Q2's current comes in steps of one pMOS mirror unit a replica
# unit (about 4 % of Q2's current), and the sizer takes the step of least reflection over the band
MATCH_TOLERANCE = 0.06


@pytest.fixture(scope="module")
def targets():
    return sizing.load_targets(DESIGN)


@pytest.fixture(scope="module")
def searched(targets):
    lines = []
    found, trail = sizing.size(targets, progress=lines.append)
    return found, trail, lines


@pytest.fixture(scope="module")
def sized(searched):
    return searched[0]


def test_design_targets_read(targets):
    assert targets.band == (0.3e9, 2.4e9)
    assert targets.supply == (1.14, 1.2, 1.26)
    assert targets.output_load == 100e-15 and targets.input_load == 150e-15
    assert targets.s11_goal_db == -11.0


@pytest.mark.parametrize("value", [0.0, 1.0, "low"])
def test_a_reflection_goal_must_be_a_negative_number(value):
    data = sizing.read_toml(DESIGN, sizing.DesignError)
    data["goals"]["s11_db"] = value
    with pytest.raises(sizing.DesignError, match=r"goals\.s11_db must be a (negative )?number"):
        sizing.parse_targets(data)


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


def test_the_nmos_cg_design_misses_the_phase_goal():
    # a weakness, not a choice: in the nMOS CG fallback the R_L1 that meets the gain goal takes the phase error
    # over this case's 5 degrees at fast_cold, and the designs that meet the phase goal miss the gain
    with pytest.raises(sizing.DesignError, match=r"goals\.phase_error_deg 5 degrees is not met: [\d.]+ degrees at "
                                                 r"fast_cold, in the nearest design.*the best reached in the search: "
                                                 r"least gain .*the balanced design meets the gain goal from R_L1"):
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


def test_a_gain_goal_out_of_reach_fails_with_the_best_figures_and_a_nonzero_exit(tmp_path, capsys):
    code = cli.main(["size", "--design", str(CASES / "lna_gain_goal.toml"), "--out", str(tmp_path / "sizing.json")])
    error = capsys.readouterr().err.splitlines()[-1]
    print(error)
    assert code == 2 and not (tmp_path / "sizing.json").exists()
    assert re.match(r"cauldron-lna: goals\.gain_db 25 dB is not met: [\d.]+ dB at slow_hot\w*, in the nearest design", error)
    assert "least gain" in error and "S11 at most" in error and "the search ended where" in error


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
    goals = figures(*[("tt", (2.7, 19.4, 4.2, 0.3, -20.0)), ("slow_hot", (3.4, 17.6, 4.9, 1.2, -13.5)),
                      ("fast_cold", (2.1, 22.0, 3.9, 1.3, -12.0))][::order])
    assert sizing.worst_noise(goals) == ("slow_hot", 3.4)
    assert sizing.least_gain_of(goals) == ("slow_hot", 17.6)
    assert sizing.worst_phase(goals) == ("slow_hot", 4.9)
    assert sizing.worst_imbalance(goals) == ("fast_cold", 1.3)
    assert sizing.worst_reflection(goals) == ("fast_cold", -12.0)
    swapped = figures(*[("tt", (3.6, 17.1, 5.1, 1.4, -11.2)), ("slow_hot", (3.4, 17.6, 4.9, 1.2, -13.5))][::order])
    assert sizing.worst_noise(swapped) == ("tt", 3.6)
    assert sizing.least_gain_of(swapped) == ("tt", 17.1)
    assert sizing.worst_phase(swapped) == ("tt", 5.1)
    assert sizing.worst_imbalance(swapped) == ("tt", 1.4)
    assert sizing.worst_reflection(swapped) == ("tt", -11.2)


# GAIN SEARCH

def meeting_figures(targets, **moved):
    """Figures at tt that sit 0.01 inside every binding goal, with some moved."""
    found = sizing.Figures(targets.nf_goal_db - 0.01, targets.gain_goal_db + 0.01, targets.phase_goal_deg - 0.01,
                           0.5, targets.s11_goal_db - 0.01)
    return {"tt": found._replace(**moved)}


def test_a_figure_inside_every_goal_misses_none(targets):
    assert sizing.misses(meeting_figures(targets), targets) == []


@pytest.mark.parametrize("field, goal, past", [("nf_db", "goals.nf_db", 0.01), ("gain_db", "goals.gain_db", -0.01),
                                               ("phase_deg", "goals.phase_error_deg", 0.01),
                                               ("s11_db", "goals.s11_db", 0.01)])
def test_a_figure_just_past_its_goal_is_a_miss(targets, field, goal, past):
    limit = {"nf_db": targets.nf_goal_db, "gain_db": targets.gain_goal_db, "phase_deg": targets.phase_goal_deg,
             "s11_db": targets.s11_goal_db}[field]
    found = sizing.misses(meeting_figures(targets, **{field: limit + past}), targets)
    assert [miss.goal for miss in found] == [goal]
    assert found[0].shortfall == pytest.approx(0.01) and "is not met" in str(found[0])


@pytest.mark.parametrize("field", ["nf_db", "gain_db", "phase_deg", "s11_db"])
def test_a_figure_that_is_not_a_number_fails(targets, field):
    with pytest.raises(ValueError, match="not finite"):
        sizing.misses(meeting_figures(targets, **{field: float("nan")}), targets)


def test_the_imbalance_is_never_a_miss(targets):
    assert sizing.misses(meeting_figures(targets, imbalance_db=9.0), targets) == []


def trial(lever, goals):
    return sizing.Trial(None, goals, "", lever)


@pytest.mark.parametrize("order", [1, -1])
def test_the_pick_takes_the_greatest_least_margin_in_either_order(targets, order):
    # a: gain margin 0.3 dB, S11 margin 0.1 dB; b: 0.2 and 0.25 dB
    a = trial("a", meeting_figures(targets, gain_db=targets.gain_goal_db + 0.3, s11_db=targets.s11_goal_db - 0.1))
    b = trial("b", meeting_figures(targets, gain_db=targets.gain_goal_db + 0.2, s11_db=targets.s11_goal_db - 0.25))
    assert sizing.pick_trial([a, b][::order], targets).lever == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_misses_fewest_goals_then_least_in_either_order(targets, order):
    one = trial("one", meeting_figures(targets, phase_deg=targets.phase_goal_deg + 3.0))
    two = trial("two", meeting_figures(targets, gain_db=targets.gain_goal_db - 0.1, s11_db=targets.s11_goal_db + 0.1))
    assert sizing.nearest([one, two][::order], targets).lever == "one"
    short = trial("short", meeting_figures(targets, gain_db=targets.gain_goal_db - 0.2))
    shorter = trial("shorter", meeting_figures(targets, gain_db=targets.gain_goal_db - 0.4))
    assert sizing.nearest([short, shorter][::order], targets).lever == "short"


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_weighs_each_shortfall_by_its_goal_room_in_either_order(targets, order):
    # 0.3 dB of gain is 0.3 of its 1 dB room; 0.5 degrees of phase is 0.25 of its 2 degrees
    gain = trial("gain", meeting_figures(targets, gain_db=targets.gain_goal_db - 0.3))
    phase = trial("phase", meeting_figures(targets, phase_deg=targets.phase_goal_deg + 0.5))
    assert sizing.nearest([gain, phase][::order], targets).lever == "phase"


@pytest.mark.parametrize("order", [1, -1])
def test_the_reflection_crossing_counts_for_s11_alone_in_either_order(order):
    rows = [("tt", (2.7, 19.4, 4.2, 0.3, -20.0)), ("fast_cold", (2.1, 22.0, 3.9, 1.3, -12.0)),
            ("fast_cold_rc_wcs", (5.0, 15.0, 9.0, 3.0, -11.5)), ("slow_hot_rc_bcs", (3.0, 17.2, 4.0, 0.5, -9.0))]
    goals = figures(*rows[::order])
    assert sizing.worst_reflection(goals) == ("fast_cold_rc_wcs", -11.5)
    assert sizing.least_gain_of(goals) == ("slow_hot_rc_bcs", 17.2)
    assert sizing.worst_noise(goals) == ("tt", 2.7) and sizing.worst_phase(goals) == ("tt", 4.2)


def test_an_s11_goal_missed_at_the_first_gain_step_is_met_further_on(targets, sized):
    # at the default design's R_L1 the balanced design meets the gain goal but misses an S11 goal of -12.6 dB,
    # and the offsets that meet S11 lose the gain; a step or two on, the re-matched design meets both
    found, trail = sizing.size(dataclasses.replace(targets, s11_goal_db=-12.6))
    print(trail[-1]["gain_search"])
    assert found.R_L1 > sized.R_L1
    assert sizing.misses(sizing.goal_figures(found, targets), dataclasses.replace(targets, s11_goal_db=-12.6)) == []


def test_designs_dropped_for_headroom_are_named_in_the_refusal(targets):
    # with M4 in 0.25 mA units its gate sink runs out of room hot, which no R_L1 moves
    choices = {**targets.choices, "m4_unit_ma": 0.25}
    with pytest.raises(sizing.DesignError, match=r"headroom or budget: every design .* was dropped .*M4 gate sink "
                                                 r"misses by .* 85 C"):
        sizing.size(dataclasses.replace(targets, choices=choices))


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_figures_of_the_search_in_either_order(targets, order):
    low = sizing.Trial(types.SimpleNamespace(R_L1=300.0), meeting_figures(targets, gain_db=16.5, nf_db=3.2,
                                                                         phase_deg=6.0, s11_db=-12.5), "", "low")
    high = sizing.Trial(types.SimpleNamespace(R_L1=450.0), meeting_figures(targets, gain_db=17.4, nf_db=3.0,
                                                                          phase_deg=7.0, s11_db=-11.2), "", "high")
    text = sizing.best_figures([low, high][::order])
    assert text == ("least gain 17.40 dB at tt (R_L1 450 ohm), NF 3.00 dB at tt (R_L1 450 ohm), phase error "
                    "6.00 degrees at tt (R_L1 300 ohm), S11 -12.50 dB at tt (R_L1 300 ohm)")


def test_nothing_to_choose_from_fails(targets):
    with pytest.raises(sizing.DesignError, match="no trial"):
        sizing.nearest([], targets)


def test_a_progress_line_for_each_q1_count_and_each_gain_step(searched, targets):
    sized, trail, lines = searched
    counts = [line for line in lines if line.startswith("Q1 ")]
    steps = [line for line in lines if line.startswith("  R_L1 ")]
    print("\n".join(lines))
    assert [int(line.split()[1]) for line in counts] == [entry["q1_units"] for entry in trail]
    assert len(steps) == len(trail[-1]["gain_search"]) >= 1
    assert trail[-1]["gain_search"][-1]["best"] == trail[-1]["lever"]


def test_a_gain_just_short_moves_r_l1(targets, sized):
    # a goal just over the default design's least gain: the search takes a larger R_L1 or moves another lever
    least = sizing.least_gain_of(sizing.goal_figures(sized, targets))[1]
    found, trail = sizing.size(dataclasses.replace(targets, gain_goal_db=least + 0.05))
    print(trail[-1]["gain_search"], trail[-1]["lever"])
    assert sizing.least_gain_of(sizing.goal_figures(found, targets))[1] >= least + 0.05
    assert found.R_L1 > sized.R_L1 or trail[-1]["lever"] != "balanced"


@pytest.fixture(scope="module")
def wide():
    targets = sizing.load_targets(CASES / "lna_wide.toml")
    found, trail = sizing.size(targets)
    return targets, found, trail


def test_the_wide_case_meets_the_gain_goal_at_the_ci_corners(wide):
    targets, found, trail = wide
    goals = sizing.goal_figures(found, targets)
    for name, figures in goals.items():
        print(f"{name:15} {figures}")
    print(f"Q1 {found.q1_units}, M3 {found.m3_units}, R_L1 {found.R_L1:.0f}, R_L2 {found.R_L2:.0f}, Q2's source "
          f"{found.q2_source_units}, {found.supply_current:.2f} mA, lever {trail[-1]['lever']}")
    assert min(goals[name].gain_db for name in sizing.CORNERS) >= targets.gain_goal_db
    assert sizing.misses(goals, targets) == []
    assert not sizing.headroom_failures(found, targets.supply)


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
    return {units: (units, figures(("tt", (3.0, 19.0, phase, 0.5, -20.0)))) for units, phase in pairs}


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


# COMMAND LINE

def test_check_reads_both_inputs(capsys):
    assert cli.main(["check"]) == 0
    assert "designs/lna.toml: band 0.3 to 2.4 GHz" in capsys.readouterr().out


@pytest.mark.parametrize("option, case, named", [("--arrays", "nothing.toml", "nothing.toml"),
                                                 ("--design", "lna_garbled.toml", "goals.nf_db")])
def test_check_fails_on_a_missing_or_garbled_input(capsys, option, case, named):
    assert cli.main(["check", option, str(CASES / case)]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and named in printed.err


def test_predict_says_what_its_iip3_includes(sized, tmp_path, capsys):
    path = cell.write(sized, tmp_path / "sizing.json", {"band": [0.3e9, 2.4e9]})
    assert cli.main(["predict", "--sizing", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("IIP3 at 1 GHz from Q1's cubic term alone")
    assert "not held to the iip3 bench" in lines[-1]
    # the table's rows at the record's band edges
    assert [line.split()[0] for line in lines[1:-1]] == ["0.10", "0.30", "0.72", "1.14", "1.56", "1.98", "2.40", "5.00"]


@pytest.mark.parametrize("band", [None, [0.3e9], "0.3 to 2.4 GHz", [True, 2.4e9]])
def test_predict_refuses_a_record_without_its_band(sized, tmp_path, capsys, band):
    path = cell.write(sized, tmp_path / "sizing.json", None if band is None else {"band": band})
    assert cli.main(["predict", "--sizing", str(path)]) == 2
    assert "holds no band" in capsys.readouterr().err
