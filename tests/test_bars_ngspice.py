import pytest

from cauldron_lna.layout import wiring
from conftest import simulate

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 300.15  # 27 C
COLLECTOR_VOLTAGE = 0.6  # V, the units' V_CE
NOISE_FREQUENCY = 1e9  # Hz, above the 1/f corner and the units' thermal pole
STEP_SLOPE = 1.018 * 0.02585  # V, n_F V_T of the kit's model

# The equal share leaves out little. The wiring drops about 1 mV (e, c) or a few uV (b), and the tap drops
# differ from their mean by a few percent of that, so the units' currents and g_m stay equal to well under 1 %.
# Both arrays are stepped to the same collector current, so g_m and the bias dependent r_bi of the units differ
# only through that drop. The hybrid-pi estimate of R_E below is exact at a low frequency apart from these. In
# the noise, the base wiring costs under 0.01 % of the gain against |Z_in| of about 1.7 kohm at 1 GHz, and the
# base shot noise of a few uA through it adds less still. So 10 % leaves ample room, while a factor of 2 either
# way fails. The collector drop leaves out only the Early effect of a 1 mV difference in V_CE, so 1 % holds.
TOLERANCE = 0.10
COLLECTOR_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def q1(design, tiled):
    array, sheet = design["q1_array"], tiled["q1_array"]
    solutions = {terminal: wiring.solve(sheet.cell, sheet.wiring[terminal]) for terminal in ("b", "c", "e")}
    return array, solutions


def bench(tag, units, terminal=None, solution=None):
    """Units joined directly, or through the network of solution at terminal, with their own sources."""
    feeds = {"b": f"b_{tag}", "c": f"c_{tag}", "e": "0"}

    def node(n):
        return feeds[terminal] if n == 0 else f"{terminal}{n}_{tag}"

    lines = [f"* {tag.upper()} ARRAY"]
    for k in range(units):
        pins = dict(feeds)
        if solution:
            pins[terminal] = node(solution.taps[k])
        lines.append(f"XQ{k}_{tag} {pins['c']} {pins['b']} {pins['e']} 0 npn13G2 Nx=1 le=0.9u we=0.07u")
    if solution:
        lines += [f"R{k}_{tag} {node(a)} {node(b)} {ohms:.9g}" for k, (a, b, ohms) in enumerate(solution.network)]
    lines += [f"Vb_{tag} b_{tag} 0 dc 0.85 ac 1",
              f"Vc_{tag} c_{tag} 0 dc {COLLECTOR_VOLTAGE}",
              f"H_{tag} out_{tag} 0 Vc_{tag} 1"]
    return "\n".join(lines) + "\n\n"


def deck(title, benches, control):
    return (f"* {title}\n.lib cornerHBT.lib hbt_typ\n.temp 27\n.option reltol=1e-6\n\n{benches}"
            f".control\n{control}.endc\n.end\n")


def bias(tags, current):
    """Step each base source until its array's collector draws current A, then report it."""
    # Alter the source with the vector itself, because $& would round V_BE to 1 uV, 3e-5 of the collector current.
    steps = "".join(f"let next = @vb_{tag}[dc] + {STEP_SLOPE} * ln({-current} / i(vc_{tag}))\n"
                    f"alter vb_{tag} dc = next\n" for tag in tags)
    report = "".join(f"let ic_{tag} = -i(vc_{tag})\necho \"ic_{tag} = $&ic_{tag}\"\n" for tag in tags)
    return f"repeat 20\nop\n{steps}end\nop\n{report}"


def transconductance(tags):
    """G_m and beta of each array at 1 kHz."""
    lines = "".join(f"let gm_{tag} = real(-i(vc_{tag}) / v(b_{tag}))\necho \"gm_{tag} = $&gm_{tag}\"\n"
                    f"let beta_{tag} = real(i(vc_{tag}) / i(vb_{tag}))\necho \"beta_{tag} = $&beta_{tag}\"\n"
                    for tag in tags)
    return f"ac lin 1 1k 1k\n{lines}"


def noise(tag):
    """S_v of one array, referred to its base source."""
    # At a single frequency ngspice makes only the spectral plot, and its vectors are scalars.
    return (f"noise v(out_{tag}) vb_{tag} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}\n"
            f"let sv_{tag} = inoise_spectrum ^ 2\necho \"sv_{tag} = $&sv_{tag}\"\n")


def test_emitter_wiring_against_ngspice(q1, tmp_path):
    array, solutions = q1
    current = array.current_of("c") / 1000
    benches = bench("plain", array.units) + bench("wired", array.units, "e", solutions["e"])
    found = simulate(tmp_path, deck("q1_array emitter wiring", benches,
                                    bias(("plain", "wired"), current) + transconductance(("plain", "wired"))))

    # same bias in both
    assert found["ic_plain"] == pytest.approx(current, rel=1e-5)
    assert found["ic_wired"] == pytest.approx(current, rel=1e-5)

    # Through the emitter wiring 1/G_m = 1/g_m + r_b/beta + R_E (beta + 1)/beta, with beta from the same run.
    beta = found["beta_wired"]
    added = (1 / found["gm_wired"] - 1 / found["gm_plain"]) * beta / (beta + 1)
    assert added == pytest.approx(solutions["e"].resistance, rel=TOLERANCE)


# Every unit turns its own base voltage into collector current with the same g_m, so the array's output carries
# the mean of the tap voltages. The wiring's thermal noise in that mean is 4 k T times the mean tap drop for
# 1/N A drawn at every tap (reciprocity of the resistive network), which is the effective resistance, so R_n
# rises by exactly that while the tap currents stay equal.
def test_base_wiring_against_ngspice(q1, tmp_path):
    array, solutions = q1
    current = array.current_of("c") / 1000
    benches = bench("plain", array.units) + bench("wired", array.units, "b", solutions["b"])
    found = simulate(tmp_path, deck("q1_array base wiring", benches,
                                    bias(("plain", "wired"), current) + noise("plain") + noise("wired")))

    # same bias in both
    assert found["ic_plain"] == pytest.approx(current, rel=1e-5)
    assert found["ic_wired"] == pytest.approx(current, rel=1e-5)

    noise_resistance = {tag: found[f"sv_{tag}"] / (4 * BOLTZMANN * KELVIN) for tag in ("plain", "wired")}
    added = noise_resistance["wired"] - noise_resistance["plain"]
    assert added == pytest.approx(solutions["b"].resistance, rel=TOLERANCE)


def test_collector_wiring_against_ngspice(q1, tmp_path):
    array, solutions = q1
    solution = solutions["c"]
    current = array.current_of("c") / 1000
    drops = "".join(f"let drop{k} = v(c_wired) - v(c{tap}_wired)\necho \"drop{k} = $&drop{k}\"\n"
                    for k, tap in enumerate(solution.taps))
    found = simulate(tmp_path, deck("q1_array collector wiring", bench("wired", array.units, "c", solution),
                                    bias(("wired",), current) + drops))

    # mean drop at the taps
    assert found["ic_wired"] == pytest.approx(current, rel=1e-5)
    drop = sum(found[f"drop{k}"] for k in range(array.units)) / array.units
    assert drop / current == pytest.approx(solution.resistance, rel=COLLECTOR_TOLERANCE)
