import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import balance_study  # noqa: E402
import crossings  # noqa: E402
import design_case  # noqa: E402

PYTHON = sys.executable

LNA = """.subckt lna_m3 d g s vss
XM1 d g s vss sg13_lv_nmos w=10u l=0.13u ng=2
XM2 d g s vss sg13_lv_nmos w=10u l=0.13u ng=2
XM3 d g s vss sg13_lv_nmos w=10u l=0.13u ng=2
XMD1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
.ends lna_m3
.subckt lna in outp outn iref vdd vss
Xm3 outn g3 m vss lna_m3
.ends lna
"""


@pytest.mark.parametrize("script, option", [("balance_study.py", "--sizing"), ("crossings.py", "--netlist"),
                                            ("design_case.py", "--design"), ("op_orders.py", "--netlist"),
                                            ("op_orders.py", "--bench")])
def test_a_missing_input_fails(script, option, tmp_path):
    run = subprocess.run([PYTHON, str(ROOT / "scripts" / script), option, str(tmp_path / "none"), "--work",
                          str(tmp_path / "runs")], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "none" in run.stdout + run.stderr


def test_m3_form_keeps_the_gate_width_and_the_dummies():
    text = balance_study.m3_form(LNA, 6)
    body = text[text.index(".subckt lna_m3"):text.index(".ends lna_m3")]
    assert body.count("ng=6") == 1 and "w=30u" in body and "XMD1 vss" in body
    with pytest.raises(balance_study.StudyError, match="do not split"):
        balance_study.m3_form(LNA, 4)


def test_edits_of_a_garbled_netlist_fail():
    with pytest.raises(balance_study.StudyError, match="no single line"):
        balance_study.gate_resistor(LNA.replace("Xm3 outn g3 m vss lna_m3", "Xm3 outn g3 m lna_m3"), 10.0)
    with pytest.raises(balance_study.StudyError, match=".ends"):
        balance_study.layout_wiring(LNA.rstrip("\n"), None)


def test_gate_resistor_goes_between_the_gate_and_g3():
    text = balance_study.gate_resistor(LNA, 30.0)
    assert "Xm3 outn g3m m vss lna_m3\nRg3 g3m g3 30" in text


def test_crossings_read_the_binding_rows_by_name():
    rows = crossings.limit_rows()
    assert rows["gain_db"][0] == 16 and rows["nf_db"][1] == 4.5 and rows["s11_db"][1] == -10
    assert rows["gain_db"][2] is False


def test_crossings_refuse_a_row_that_measures_another_figure(monkeypatch, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(crossings.LIMITS.read_text().replace('figure = "ac.gain_min_db"', 'figure = "ac.gain_max_db"'))
    monkeypatch.setattr(crossings, "LIMITS", limits)
    with pytest.raises(crossings.StudyError, match="gain_db measures ac.gain_max_db"):
        crossings.limit_rows()


def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]


@pytest.mark.parametrize("name, sweep", [("ac", "ac lin 22 0.4g 3g"), ("sp", "sp lin 22 0.4g 3g"),
                                         ("noise", "noise v(outp, outn) vs lin 22 0.4g 3g")])
def test_design_case_moves_each_sweep_to_the_design_band(name, sweep):
    text = design_case.banded(bench(name), name, (0.4e9, 3.0e9))
    assert text.count(sweep) == 1 and "0.3g" not in text and "2.4g" not in text
    assert design_case.banded(bench("op"), "op", (0.4e9, 3.0e9)) == bench("op")


def test_design_case_refuses_a_bench_without_its_sweep():
    with pytest.raises(design_case.StudyError, match="exactly one sweep"):
        design_case.banded(bench("ac").replace("ac lin 22", "ac lin 40"), "ac", (0.4e9, 3.0e9))
    with pytest.raises(design_case.StudyError, match="exactly one sweep"):
        design_case.banded(bench("sp").replace(".endc", "sp lin 22 0.3g 3g\n.endc"), "sp", (0.4e9, 3.0e9))
    with pytest.raises(design_case.StudyError, match="holds a sweep"):
        design_case.banded(bench("op").replace(".endc", "ac lin 22 0.3g 2.4g\n.endc"), "op", (0.4e9, 3.0e9))


def test_design_case_refuses_a_bench_without_its_loads_or_tones():
    with pytest.raises(design_case.StudyError, match="Cl2 outn 0"):
        design_case.loaded(bench("ac").replace("Cl2 outn 0 {cload}", "Cl2 outn 0 100f"), "ac")
    with pytest.raises(design_case.StudyError, match="sets cload"):
        design_case.loaded(bench("ac").replace(".control", ".param cload=100f\n.control"), "ac")
    with pytest.raises(design_case.StudyError, match="outside the band"):
        design_case.toned(bench("iip3"), (2.0e9, 5.0e9))


@pytest.mark.parametrize("printed, says", [
    ("gain_min_db = 2.1.3\nimbalance_max_db = 0.5\nphase_error_max_deg = 2", "garbled"),
    ("gain_min_db = 21.1x\nimbalance_max_db = 0.5\nphase_error_max_deg = 2", "no value for gain_min_db"),
    ("gain_min_db = 21.1\nimbalance_max_db = 0.5", "no value for phase_error_max_deg"),
    ("gain_min_db = 21.1\nimbalance_max_db = 0.5\nphase_error_max_deg = 1e999", "not finite")])
def test_design_case_refuses_a_garbled_bench_print(printed, says, tmp_path, monkeypatch):
    # a stand-in ngspice that prints the given lines and exits 0
    tools = tmp_path / "bin"
    tools.mkdir()
    (tmp_path / "printed").write_text(printed + "\n")
    (tools / "ngspice").write_text(f"#!/bin/sh\ncat '{tmp_path / 'printed'}'\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(design_case.StudyError, match=says):
        design_case.measure(tmp_path / "run", "* ac\n.end\n", "", "", "ac")
