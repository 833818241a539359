import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIG = ROOT / "signoff" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
BENCHES = ("op", "ac", "noise", "sp", "iip3")
TOLERANCE = 1e-3  # V, on v(in)

ROWS = tomllib.loads(LIMITS.read_text())["spec"]
FIGURES = {bench: {row["figure"].split(".")[1] for row in ROWS if row["figure"].startswith(f"{bench}.")} for bench in BENCHES}


def simulate(folder, config, benches, *options):
    """Run benches at tt on the schematic through signoff sim. Returns {bench: {name: value}} as printed, and the output."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    command = ["signoff", "sim", str(config), *benches, "--corner", "tt", "--schematic", "--samples", "0",
               "-j", "1", "--out", str(folder / "signoff"), *options]
    run = subprocess.run(command, cwd=ROOT, env={**os.environ, "OMP_NUM_THREADS": "1"}, capture_output=True, text=True, timeout=900)
    found = {bench: {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\de]+)(?=,|$)", figures)}
             for bench, figures in re.findall(r"(?m)^(\w+) tt\b[^:\n]*: (.*)$", run.stdout)}
    return {bench: found.get(bench, {}) for bench in benches}, run.stdout[-3000:] + run.stderr[-3000:]


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("benches"), CONFIG, BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_prints_its_figures(printed, bench):
    found, output = printed
    assert FIGURES[bench] | {"v_in"} <= found[bench].keys(), output


@pytest.mark.parametrize("bench", BENCHES[1:])
def test_input_level_equals_op_bench(printed, bench):
    found, output = printed
    assert "v_in" in found["op"] and "v_in" in found[bench], output
    assert found[bench]["v_in"] == pytest.approx(found["op"]["v_in"], abs=TOLERANCE)


# A port straight at in puts its 50 ohm beside R_b at DC, which moves v(in) by about 100 mV at tt.
def test_port_at_input_moves_input_level(printed, tmp_path):
    deck = (ROOT / "benches" / "sp.sp").read_text()
    assert "Vport1 p1 0 " in deck and "Cdc p1 in 10n\n" in deck
    (tmp_path / "port_at_in.sp").write_text(deck.replace("Vport1 p1 0 ", "Vport1 in 0 ").replace("Cdc p1 in 10n\n", ""))
    config = tmp_path / "port_at_in.toml"
    config.write_text(f'include = "{CONFIG.relative_to(ROOT)}"\n\n[[bench]]\nname = "port_at_in"\ndeck = "{tmp_path / "port_at_in.sp"}"\n')

    ours, _ = printed
    conditions = next(row["at"] for row in ROWS if row["figure"] == "sp.s11_max_db")
    found, output = simulate(tmp_path, config, ["port_at_in"], *(f"--at={name}={value}" for name, value in conditions.items()))
    assert "v_in" in found["port_at_in"] and "v_in" in ours["op"], output
    assert found["port_at_in"]["v_in"] != pytest.approx(ours["op"]["v_in"], abs=TOLERANCE)
