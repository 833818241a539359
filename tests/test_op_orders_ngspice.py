import sys
import tomllib

from conftest import ROOT, extracted_lna

sys.path.insert(0, str(ROOT / "scripts"))

import balance_study  # noqa: E402
import op_orders  # noqa: E402


# Magic numbers the nodes and orders the elements of an extraction differently from run to run, so the op bench
# runs on the netlist as extracted and in three shuffled orders, at every sign-off corner and mismatch sample.
def test_every_order_finds_every_operating_point(tmp_path, capsys):
    samples = op_orders.sample_count(tomllib.loads(balance_study.LIMITS.read_text()))
    runs = (op_orders.SHUFFLES + 1) * (len(balance_study.CORNERS) + samples)
    code = op_orders.main(["--netlist", str(extracted_lna()), "--work", str(tmp_path / "runs")])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert f"{runs} of {runs} runs found their operating point within {op_orders.ITERATIONS} iterations" in printed.out
    assert code == 0
