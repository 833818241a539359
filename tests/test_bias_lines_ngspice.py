from pathlib import Path

import pytest

from cauldron_lna import cell
from cauldron_lna.measure import step_overshoot

from conftest import simulate

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "lna" / "sizing.json"
NETLIST = ROOT / "build" / "spice" / "lna.spice"

# Most overshoot of a bias line's step response. The review of the bias plan found 69 % on the Q1 line at tt
# and 194 % at fast_cold without the bypass across the replica's base resistor; a line with 20 % still has
# a phase margin near 45 degrees for layout parasitics to eat into.
OVERSHOOT_MOST = 0.20
STEP = 5e-6  # A drawn from the line
STEP_TIME = 100e-9  # s
LINES = ("vb1", "vb2", "g3", "vb4")
CORNERS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 27, 1.2),
    "fast_cold": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", -40, 1.26),
}

DECK = """* step of 5 uA drawn from the {line} bias line at {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerHBT.lib {hbt}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temperature}
.include lna.spice
vdd vdd 0 {vdd}
iref vdd iref {reference}u
xdut in outp outn iref vdd 0 lna
cblk in src 10n
rsrc src 0 50
cl1 outp 0 100f
cl2 outn 0 100f
cpad in 0 150f
istep xdut.{line} 0 pulse(0 {step} {delay} 1n 1n 10u 20u)
.control
tran 0.5n 1.6u
wrdata line.txt v(xdut.{line})
let line_end = v(xdut.{line})[length(time) - 1]
print line_end
.endc
.end
"""


def response(folder, line, corner):
    assert SIZING.is_file() and NETLIST.is_file(), "run make build first"
    sized = cell.read(SIZING)
    mos, hbt, res, cap, temperature, vdd = CORNERS[corner]
    deck = DECK.format(line=line, corner=corner, mos=mos, hbt=hbt, res=res, cap=cap, temperature=temperature, vdd=vdd,
                       reference=sized.reference * 1e3, step=STEP, delay=STEP_TIME)
    simulate(folder, deck, files=(NETLIST,))
    rows = [line.split() for line in (folder / "line.txt").read_text().splitlines() if line.strip()]
    assert rows and all(len(row) == 2 for row in rows), "wrdata wrote no two-column table"
    times, values = zip(*((float(time), float(value)) for time, value in rows))
    return list(times), list(values)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("line", LINES)
def test_bias_line_step_is_damped(tmp_path, line, corner):
    times, values = response(tmp_path, line, corner)
    overshoot = step_overshoot(times, values, STEP_TIME)
    print(f"{line} at {corner}: overshoot {overshoot:.1%} of a {values[-1] - values[0]:+.4f} V step")
    assert overshoot <= OVERSHOOT_MOST
