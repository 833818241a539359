import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import balance_study  # noqa: E402
import op_orders  # noqa: E402
from balance_study import StudyError  # noqa: E402

NETLIST = """* extracted
.subckt lna in outp outn iref vdd vss
X1 a b vss rppd w=1u l=2u
R1 a b 1.5
+ 2.5
C1 a vss 1f
R2 b vss 3
X2 c d e vss npn13g2 nx=1
.ends lna
* after
"""

BENCH = """* op bench
Vdd vdd 0 {vdd}
.control
op
print idd_ma
.endc
.end
"""

GMIN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nTotal iterations = 278\n"


# ORDERS

def test_own_order_is_the_text_itself():
    assert op_orders.shuffled(NETLIST, None) == NETLIST


def test_a_shuffle_moves_only_the_subckt_elements_and_repeats():
    first = op_orders.shuffled(NETLIST, 1)
    lines, shuffled = NETLIST.split("\n"), first.split("\n")
    assert shuffled[:2] == lines[:2] and shuffled[-3:] == lines[-3:]
    assert sorted(shuffled) == sorted(lines)
    # a continuation line travels with its element
    assert shuffled[shuffled.index("R1 a b 1.5") + 1] == "+ 2.5"
    assert op_orders.shuffled(NETLIST, 1) == first
    assert len({op_orders.shuffled(NETLIST, seed) for seed in range(1, 6)}) > 1


@pytest.mark.parametrize("text, says", [
    ("* nothing here\n", "holds 0 lines"),
    (NETLIST + NETLIST, "holds 2 lines"),
    (NETLIST.replace(".ends lna", "* no end"), "no .ends"),
    (".subckt lna in outp outn iref vdd vss\n+ 2.5\nR2 b vss 3\n.ends lna\n", "continuation line opens"),
])
def test_a_garbled_netlist_fails(text, says):
    with pytest.raises(StudyError, match=says):
        op_orders.shuffled(text, 1)


# INPUTS

def test_samples_are_the_most_that_a_row_asks():
    assert op_orders.sample_count({"spec": [{"samples": 20}, {"name": "x"}, {"samples": 8}]}) == 20
    assert op_orders.sample_count({"spec": [{"samples": 8}, {"samples": 20}]}) == 20


@pytest.mark.parametrize("limits", [{}, {"spec": [{"name": "gain"}]}, {"spec": [{"samples": 0}]},
                                    {"spec": [{"samples": "20"}]}, {"spec": [{"samples": True}]}])
def test_missing_or_garbled_samples_fail(limits):
    with pytest.raises(StudyError, match="samples"):
        op_orders.sample_count(limits)


def test_the_bench_loses_only_its_transient_fallback():
    deck = op_orders.no_transient(BENCH)
    assert ".control\noptran 1 1 1 0 0 0\nop\nrusage totiter\nprint idd_ma\n" in deck
    assert deck.replace("optran 1 1 1 0 0 0\n", "").replace("rusage totiter\n", "") == BENCH


@pytest.mark.parametrize("bench", [BENCH.replace(".control\n", ""), BENCH.replace("op\n", "op\nop\n"),
                                   BENCH.replace("op\n", "tran 1n 1u\n")])
def test_a_bench_without_one_op_in_one_control_block_fails(bench):
    with pytest.raises(StudyError, match="one op line"):
        op_orders.no_transient(bench)


def test_header_of_a_sample_draws_its_mismatch():
    text = balance_study.header("/models", ("tt", "typ", "typ", "typ", 1.2, 27), "rshunt=1e12", {}, sample=15)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text and "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=15 rshunt=1e12" in text
    plain = balance_study.header("/models", ("ss", "wcs", "wcs", "wcs", 1.14, 85), "", {})
    assert "mismatch" not in plain and ".option seed=1 " in plain and "hbt_wcs" in plain


# LOGS

def test_a_log_gives_its_count_and_its_way():
    assert op_orders.reached("Total iterations = 19\n") == (19, "Newton")
    assert op_orders.reached(GMIN_LOG) == (278, "gmin stepping")
    assert op_orders.reached("Note: Starting source stepping\n" + GMIN_LOG) == (278, "source stepping")


@pytest.mark.parametrize("log", ["", "Total iterations = \n", "Total iterations = 19\nTotal iterations = 20\n",
                                 "Total iterations = nan\n"])
def test_a_log_without_one_count_fails(log):
    with pytest.raises(StudyError, match="iteration counts"):
        op_orders.reached(log)


# VERDICT

TEMPERATURES = {"tt": 27.0, "slow_hot": 85.0, "fast_cold": -40.0}


def test_a_run_just_past_the_iteration_limit_misses():
    limit = op_orders.ITERATIONS
    results = {(None, "slow_hot", None): (limit, "gmin stepping"), (1, "tt", 3): (limit + 1, "gmin stepping")}
    assert op_orders.misses(results, TEMPERATURES) == [f"tt sample 3, order 1: {limit + 1} iterations, over {limit}"]


def test_a_run_without_its_operating_point_misses():
    results = {(None, "slow_hot", None): "no operating point (ngspice exited with 1)", (2, "tt", None): (19, "Newton")}
    assert op_orders.misses(results, TEMPERATURES) == [
        "slow_hot, own order: no operating point (ngspice exited with 1)"]


def test_a_cool_corner_without_mismatch_needs_newton_alone():
    results = {(None, "tt", None): (278, "gmin stepping"), (1, "fast_cold", None): (30, "source stepping"),
               (2, "slow_hot", None): (278, "gmin stepping"), (3, "tt", 11): (405, "gmin stepping"),
               (None, "fast_cold", None): (22, "Newton")}
    assert op_orders.misses(results, TEMPERATURES) == [
        "tt, own order: found by gmin stepping, not by Newton iteration alone at 27 C",
        "fast_cold, order 1: found by source stepping, not by Newton iteration alone at -40 C"]


def test_newton_alone_holds_up_to_its_temperature():
    limit = op_orders.NEWTON_TEMPERATURE
    results = {(None, "warm", None): (278, "gmin stepping")}
    assert op_orders.misses(results, {"warm": limit}) and not op_orders.misses(results, {"warm": limit + 1})


def test_most_iterations_in_both_orders():
    first, second = (None, "tt", 1), (3, "fast_cold", None)
    assert op_orders.most({first: (19, "Newton"), second: (278, "gmin stepping")}) == (second, 278)
    assert op_orders.most({second: (19, "Newton"), first: (278, "gmin stepping")}) == (first, 278)
    assert op_orders.most({first: "no operating point", second: "no operating point"}) is None
