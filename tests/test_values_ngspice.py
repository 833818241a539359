import pytest

from cauldron_lna import netlist
from cauldron_lna.arrays import Array

from conftest import simulate

CORNERS = ("res_typ", "res_bcs", "res_wcs")
TEMPERATURES = (-40, 27, 85)  # C


def narrow_array():
    return Array(name="rb1_narrow", kind="rppd", units=4, width=0.5, length=7.5, connection="series")


# A second simulation of each stated value: the kit's models on the schematic subcircuit, at every resistor
# corner and temperature. The netlister keeps the body over w + 12 nm, both heads and their temperature
# coefficients. It leaves out the r3_cmc terms that depend on bias (velocity saturation at ecrit = 1000 V/um,
# depletion against dp = 1000 V), which come to under 1 ppm at 0.1 V, and self-heating, which the kit's
# subcircuit turns off (sw_et = 0). So 1 % holds with room to spare, while a factor of 2, a series-for-parallel
# swap (16 times) or a bcs/wcs swap (about 20 %) fails.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ["rl1_array", "rl2_array", "rb_array", "rb1_narrow"])
def test_resistance_against_ngspice(design, tmp_path, name, corner):
    array = narrow_array() if name == "rb1_narrow" else design[name]
    (tmp_path / "array.spice").write_text(netlist.subcircuit(array))

    # temperature sweep
    sweep = "".join(f"option temp={temperature}\nop\nlet r{n} = -0.1 / i(v1)\necho \"r{n} = $&r{n}\"\n"
                    for n, temperature in enumerate(TEMPERATURES))
    deck = (f"* {name} resistance at {corner}\n.lib cornerRES.lib {corner}\n.include array.spice\n"
            f"X1 a 0 0 {name}\nV1 a 0 0.1\n.control\n{sweep}.endc\n.end\n")
    found = simulate(tmp_path, deck)

    simulated = {temperature: found[f"r{n}"] for n, temperature in enumerate(TEMPERATURES)}
    stated = {temperature: netlist.resistance(array, corner, temperature) for temperature in TEMPERATURES}
    assert simulated == pytest.approx(stated, rel=0.01)


def test_capacitance_against_ngspice(design, tmp_path):
    array = design["c1_array"]
    (tmp_path / "array.spice").write_text(netlist.subcircuit(array))
    deck = ("* c1_array capacitance\n.lib cornerCAP.lib cap_typ\n.include array.spice\n"
            "X1 top 0 0 c1_array\nV1 top 0 dc 0 ac 1\n"
            ".control\nac lin 1 1meg 1meg\nlet c = mag(i(v1)) / (2 * pi * 1e6) * 1e15\necho \"c = $&c\"\n.endc\n.end\n")
    assert simulate(tmp_path, deck)["c"] == pytest.approx(netlist.capacitance(array), rel=0.01)
