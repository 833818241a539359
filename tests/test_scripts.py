import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import balance_study  # noqa: E402
import crossings  # noqa: E402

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


@pytest.mark.parametrize("script, option", [("balance_study.py", "--sizing"), ("crossings.py", "--netlist")])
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
