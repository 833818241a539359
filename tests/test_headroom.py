import dataclasses
import itertools
import math

import pytest

from cauldron_lna import devices, headroom
from cauldron_lna.headroom import Branches, Check, Corner

# the plan's first cut
FIRST_CUT = Branches(I_1=1.6, q1_units=16, I_2=0.17, q2_units=2, I_4=0.4, m4_units=4, m3_units=30,
                     R_b=1000.0, R_L1=280.0, R_L2=110.0, R_B1=20e3)
COLD = Corner(mos="ss", hbt="wcs", res="wcs", cap="wcs", vdd=1.14, temperature=-40.0)
TYPICAL = Corner()


def _every_mirror_ideal(monkeypatch):
    monkeypatch.setattr(devices, "mirror_ratio", lambda *arguments, **keywords: 1.0)


def test_every_corner_of_the_ranges():
    every = list(headroom.corners())
    assert len(every) == 5 * 3 * 3 * 3 * 3 * 3
    assert len(set(every)) == len(every)
    assert COLD in every and TYPICAL in every
    assert {corner.vdd for corner in every} == {1.14, 1.2, 1.26}
    assert {corner.temperature for corner in every} == {-40.0, 27.0, 85.0}


def test_typical_nodes_match_the_plan():
    nodes, _ = headroom.budget(FIRST_CUT, TYPICAL)
    # the plan's headroom table at tt, 1.2 V, 27 C
    assert nodes["X"] == pytest.approx(0.17, abs=0.01)
    assert nodes["outp"] == pytest.approx(1.15, abs=0.01)
    assert nodes["Q2 base"] == pytest.approx(0.97, abs=0.03)
    assert nodes["Q1 base"] == pytest.approx(0.81, abs=0.03)
    assert nodes["M3 gate"] == pytest.approx(0.97, abs=0.03)
    assert nodes["outn"] == pytest.approx(1.07, abs=0.01)


def test_cold_corner_has_q2_base_and_m3_gate_tightest(monkeypatch):
    _, checks = headroom.budget(FIRST_CUT, COLD)
    least = sorted(checks, key=lambda check: check.margin)[:4]
    print("at ss, wcs, -40 C, 1.14 V: " + ", ".join(f"{check.name} {check.amount(check.margin)}" for check in least))
    assert set(headroom.tightest(FIRST_CUT, COLD)) == {"Q2 base source", "M3 gate source"}

    # the plan's table, at the designed currents: about 80 mV from either node to vdd
    _every_mirror_ideal(monkeypatch)
    nodes, _ = headroom.budget(FIRST_CUT, COLD)
    assert 1.14 - nodes["Q2 base"] == pytest.approx(0.08, abs=0.03)
    assert 1.14 - nodes["M3 gate"] == pytest.approx(0.08, abs=0.03)


def test_first_cut_misses_only_its_m3_gate_source_over_every_corner():
    worst = headroom.worst(FIRST_CUT)
    for name, (check, corner) in sorted(worst.items(), key=lambda item: item[1][0].margin):
        print(f"{name:18} {check.value:7.3f}  margin {check.margin:7.3f}  at {corner}")
    failed = headroom.failures(FIRST_CUT)
    assert [check.name for check, _ in failed] == ["M3 gate source"], [
        (check.name, round(check.margin, 3), str(corner)) for check, corner in failed]
    corner = failed[0][1]
    assert (corner.mos, corner.vdd, corner.temperature) == ("ss", 1.14, -40.0)


def test_worst_corner_of_the_gate_sources_is_cold_and_low():
    worst = headroom.worst(FIRST_CUT)
    for name in ("Q2 base source", "M3 gate source"):
        check, corner = worst[name]
        assert corner.vdd == 1.14 and corner.temperature == -40.0, (name, str(corner))


@pytest.mark.parametrize("name", ["M3 gate source", "Q2 base source"])
def test_a_source_just_past_the_kept_limit_fails(name):
    kept = {check.name: check.value for check in headroom.budget(FIRST_CUT, COLD)[1]}[name]
    inside = dataclasses.replace(FIRST_CUT, kept_least=kept - 0.001)
    past = dataclasses.replace(FIRST_CUT, kept_least=kept + 0.001)
    assert {check.name: check.holds for check in headroom.budget(inside, COLD)[1]}[name]
    assert not {check.name: check.holds for check in headroom.budget(past, COLD)[1]}[name]


def test_kept_share_is_the_mirror_table_at_the_source_voltage():
    nodes, checks = headroom.budget(FIRST_CUT, COLD)
    kept = {check.name: check.value for check in checks if check.unit == "kept"}
    volts = {"Q2 base source": 1.14 - nodes["Q2 base"], "M3 gate source": 1.14 - nodes["M3 gate"],
             "Q1 replica source": 1.14 - nodes["Q1 replica"]}
    for name, drop in volts.items():
        print(f"{name:18} {drop * 1e3:.1f} mV, keeps {kept[name]:.4f}")
        assert kept[name] == pytest.approx(devices.mirror_ratio("pmirror", drop, "ss", -40.0), abs=2e-4), name
    assert kept["M4 gate sink"] == pytest.approx(devices.mirror_ratio("nmirror", nodes["M4 gate"], "ss", -40.0),
                                                 abs=2e-4)

    # At the M3 gate source's 97 mV every other corner and temperature of the table reads at least 0.0017
    # away, so a swapped corner or temperature shows.
    drop = volts["M3 gate source"]
    for mos, temperature in itertools.product(devices.MOS_CORNERS, devices.TEMPERATURES):
        if (mos, temperature) != ("ss", -40.0):
            other = devices.mirror_ratio("pmirror", drop, mos, temperature)
            assert abs(other - kept["M3 gate source"]) > 1e-3, (mos, temperature)


def test_lost_current_lowers_the_fed_nodes_by_a_few_mv(monkeypatch):
    kept, _ = headroom.budget(FIRST_CUT, COLD)
    _every_mirror_ideal(monkeypatch)
    designed, _ = headroom.budget(FIRST_CUT, COLD)
    for name in ("Q2 base", "M3 gate", "Q1 replica"):
        print(f"{name:10} {(designed[name] - kept[name]) * 1e3:.1f} mV lower")
        assert 0 < designed[name] - kept[name] < 0.02, name
    # M4's replica at less current needs less V_SG, so M4's gate rises
    assert 0 < kept["M4 gate"] - designed["M4 gate"] < 0.02


def test_q1_carries_the_share_that_its_replica_source_keeps(monkeypatch):
    # Only Q1's replica source loses current: Q1 and so M3 carry 0.9 of Q1's current, which raises outn.
    monkeypatch.setattr(headroom, "_kept", lambda name, volts, corner: 0.9 if name == "Q1 replica source" else 1.0)
    nodes, checks = headroom.budget(FIRST_CUT, TYPICAL)
    unit = {check.name: check.value for check in checks}["Q1 unit current"]
    assert unit == pytest.approx(1.6 * 0.9 / 16, rel=1e-9)
    assert nodes["outn"] == pytest.approx(1.2 - (1.6 * 0.9 - 0.4) * 1e-3 * 110.0, abs=1e-9)


def test_an_outn_drop_just_past_saturation_fails():
    def margin(R_L2):
        checks = headroom.budget(dataclasses.replace(FIRST_CUT, R_L2=R_L2), COLD)[1]
        return {check.name: check for check in checks}["M3 V_DS"].margin

    # the R_L2 that takes M3 to the edge of saturation at the cold corner, by bisection
    low, high = FIRST_CUT.R_L2, 10 * FIRST_CUT.R_L2
    assert margin(low) > 0 > margin(high)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) > 0 else (low, middle)
    print(f"M3 leaves saturation at ss, -40 C, 1.14 V once R_L2 exceeds {low:.1f} ohm")
    assert margin(low * 0.999) > 0
    failed = [check.name for check in headroom.budget(dataclasses.replace(FIRST_CUT, R_L2=low * 1.001), COLD)[1]
              if not check.holds]
    assert "M3 V_DS" in failed


def test_check_amounts_in_their_units():
    assert Check("low", 0.5, least=0.4).amount(0.015) == "15 mV"
    assert Check("share", 0.9, least=0.92, unit="kept").amount(-0.02) == "-2.0 % of its current"
    assert Check("current", 0.1, most=3.0, unit="mA").amount(2.9) == "2.9 mA"


def test_check_margins_on_either_side():
    assert Check("low", 0.5, least=0.4).margin == pytest.approx(0.1)
    assert Check("high", 0.9, 0.65, 0.96).margin == pytest.approx(0.06)
    assert Check("high", 0.97, 0.65, 0.96).holds is False
    assert Check("low", 0.64, 0.65, 0.96).holds is False


def test_tightest_and_worst_in_both_orders():
    corners = [TYPICAL, COLD]
    ascending = headroom.worst(FIRST_CUT, corners)
    descending = headroom.worst(FIRST_CUT, list(reversed(corners)))
    margins = {corner: {check.name: check.margin for check in headroom.budget(FIRST_CUT, corner)[1]} for corner in corners}
    for name in ascending:
        if margins[TYPICAL][name] != margins[COLD][name]:
            assert ascending[name][1] == descending[name][1], name
        else:
            # a tie keeps the corner met first
            assert ascending[name][1] == TYPICAL and descending[name][1] == COLD
    assert ascending["M3 gate source"][1] == COLD


def test_failures_come_least_margin_first():
    bad = dataclasses.replace(FIRST_CUT, kept_least=0.99)
    failed = headroom.failures(bad, [COLD])
    margins = [check.margin for check, _ in failed]
    assert margins == sorted(margins) and len(margins) >= 2


@pytest.mark.parametrize("change, message", [
    ({"I_1": -1.6}, "I_1"),
    ({"R_B1": 0.0}, "R_B1"),
    ({"q1_units": 0}, "q1_units"),
    ({"I_4": 2.0}, "leaves nothing"),
])
def test_refuses_garbled_branches(change, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(FIRST_CUT, **change)


@pytest.mark.parametrize("kept_least", [1.0, 1.5, 0.0, -0.92, math.nan])
def test_refuses_a_kept_least_outside_zero_to_one(kept_least):
    with pytest.raises(ValueError, match="kept_least"):
        dataclasses.replace(FIRST_CUT, kept_least=kept_least)


def test_refuses_an_unknown_corner():
    with pytest.raises(devices.DeviceError, match="nokit"):
        headroom.budget(FIRST_CUT, Corner(mos="nokit"))


# node M from its replica divider: 0.375 of vdd plus the replica's 0.1 V at 1.2 V, 0.45 V in all
DIVIDER = dataclasses.replace(FIRST_CUT, divider=(8571.4, 3529.4, 0.04))


def test_node_m_follows_its_divider_over_supply_and_resistors():
    low, _ = headroom.budget(DIVIDER, Corner(vdd=1.14, res="bcs"))
    high, _ = headroom.budget(DIVIDER, Corner(vdd=1.26, res="wcs"))
    typical, _ = headroom.budget(DIVIDER, TYPICAL)
    # the divider gives 0.45 V; M3, at a higher V_DS than its replica, needs about 8 mV less V_GS
    assert 0.45 < typical["M"] < 0.47
    assert low["M"] < typical["M"] < high["M"]


def test_a_divider_that_drops_node_m_under_0_4_v_fails_q1_v_ce():
    # R_M1 of 10.7 kOhm puts node M at 0.389 V at 1.14 V
    low = dataclasses.replace(FIRST_CUT, divider=(10700.0, 3529.4, 0.04))
    nodes, checks = headroom.budget(low, Corner(vdd=1.14))
    by_name = {check.name: check for check in checks}
    print(f"node M {nodes['M']:.3f} V")
    assert nodes["M"] < 0.4
    assert not by_name["Q1 V_CE"].holds


def test_a_bad_divider_is_refused():
    with pytest.raises(ValueError, match="divider"):
        dataclasses.replace(FIRST_CUT, divider=(8470.0, -1.0, 0.04))


def test_the_first_cut_at_the_cold_corner_starves_its_m3_gate_source():
    # M3's gate source has 97 mV and keeps 0.89; Q2's base, lowered by its source's lost current, leaves
    # that source 115 mV, and it keeps 0.920, at the limit
    checks = {check.name: check for check in headroom.budget(FIRST_CUT, COLD)[1]}
    assert not checks["M3 gate source"].holds
    assert checks["M3 gate source"].value == pytest.approx(0.89, abs=0.005)
    assert checks["Q2 base source"].value == pytest.approx(0.92, abs=0.002)


def test_kept_currents_that_do_not_settle_fail(monkeypatch):
    monkeypatch.setattr(headroom, "KEPT_ROUNDS", 1)
    with pytest.raises(headroom.SettleError, match="did not settle"):
        headroom.budget(FIRST_CUT, COLD)
