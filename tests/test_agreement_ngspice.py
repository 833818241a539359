import math
from pathlib import Path

import pytest

from cauldron_lna import cell, netlist, predict, sizing

from conftest import extracted_lna, simulate

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "lna" / "sizing.json"
NETLIST = ROOT / "build" / "spice" / "lna.spice"

# 0.1 GHz steps from 0.3 to 2.4 GHz, and the compared points among them
SWEEP = "lin 22 0.3e9 2.4e9"
POINTS = {0.3e9: 0, 1.0e9: 7, 2.4e9: 21}

# TOLERANCES
# Gain of each path at 0.3 GHz. The model leaves out the rppd's capacitance to the substrate (a few fF at
# each load against 100 fF), the VBIC's quasi-saturation and excess phase, and the mirrors' own errors
# (1 to 2 % at tt, which move Q2's g_m and so the CG path). Together they come to about 2 %.
PATH_DB = 0.2
# Differential gain. The paths' errors are partly common and the load poles add the devices' capacitance
# read at 100 MHz.
GAIN_DB = 1.0
# |Gamma|: node X's conductance comes from Q2's g_m at its table point and from R_b, each within 2 to 3 %.
GAMMA = 0.05
# NF. The model leaves out the VBIC's parasitic pnp base resistance (rbp, about 0.06 of F - 1 at 0.3 GHz),
# the PSP's induced gate noise and flicker noise in M4 (about 0.02) and takes gamma of 1, so it reads about
# 0.2 dB low at every frequency.
NF_DB = 0.5
# The local loop gain as built, |v(M) / v(X)| at 0.3 GHz, which the sizer records as A_VM: node M's
# conductance is M3's g_m, g_mb and g_ds from the tables, each within about 1 %.
LOOP = 0.03
# Phase error at 2.4 GHz: the CG path's lag through node M is modelled; what is left out moves both paths.
PHASE_DEG = 1.0

HEADER = """* agreement of the sized LNA at {corner}
.lib cornerMOSlv.lib mos_{mos}
.lib cornerHBT.lib hbt_{hbt}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.temp {temperature}
.include lna.spice
vdd vdd 0 {vdd}
iref vdd iref {reference}u
xdut in outp outn iref vdd 0 lna
cblk in src 10n
cl1 outp 0 {load}
cl2 outn 0 {load}
cpad in 0 {pad}
"""

DRIVEN = """rsrc src drive {source} noisy=0
vsrc drive 0 dc 0 ac 1
.control
ac {sweep}
let path_p = db(v(outp)/v(in))
let path_n = db(v(outn)/v(in))
let diff = db((v(outp)-v(outn))/v(in))
let skew = 180/pi*cph(-v(outp)/v(outn))
let loop = mag(v(xdut.m)/v(in))
{ac_prints}
noise v(outp,outn) vsrc {sweep}
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*{source}))
{noise_prints}
.endc
.end
"""

PORTED = """vport src 0 dc 0 ac 1 portnum 1 z0 {source}
* ngspice's sp wants two ports, so the second ends in its own impedance
vdummy dummy 0 dc 0 ac 0 portnum 2 z0 {source}
rdummy dummy 0 {source}
.control
sp {sweep}
let gamma = mag(S_1_1)
{sp_prints}
.endc
.end
"""


# the corners of the phase agreement, as the sizer's goals take them
LIBRARIES = {name: {"mos": corner.mos, "hbt": corner.hbt, "res": corner.res, "cap": corner.cap,
                    "temperature": corner.temperature} for name, corner in sizing.CORNERS.items()}
PHASE_CORNERS = ("tt", "slow_hot")

SKEWED = """rsrc src drive {source}
vsrc drive 0 dc 0 ac 1
.control
ac {sweep}
let skew = 180/pi*cph(-v(outp)/v(outn))
let skew_0 = skew[21]
print skew_0
.endc
.end
"""


def prints(names):
    return "\n".join(f"let {name}_{k} = {name}[{index}]\nprint {name}_{k}" for name in names
                     for k, index in enumerate(POINTS.values()))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """ngspice .ac, .noise and .sp of build/spice/lna.spice at tt, each deck in its own run folder."""
    assert SIZING.is_file(), f"{SIZING} is missing; run make build"
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make build"
    sized = cell.read(SIZING)
    # the netlist on test is the one this tree writes from the record
    assert NETLIST.read_text().split("\n", 1)[1] == netlist.lna(cell.arrays(sized), sized.summary), \
        f"{NETLIST} is not the netlist of {SIZING}"
    values = {"vdd": sized.vdd, "reference": sized.reference * 1e3, "load": sized.output_load,
              "pad": sized.input_load, "source": sized.source, "sweep": SWEEP}
    header = HEADER.format(corner="tt", **values, **LIBRARIES["tt"])
    found = {}
    for name, body in (("driven", DRIVEN), ("ported", PORTED)):
        text = body.format(ac_prints=prints(("path_p", "path_n", "diff", "skew", "loop")), noise_prints=prints(("nf",)),
                           sp_prints=prints(("gamma",)), **values)
        found.update(simulate(tmp_path_factory.mktemp(name), header + text, files=(NETLIST,)))
    return sized, found


@pytest.fixture(scope="module")
def predicted(measured):
    """The prediction of the schematic netlist, without the layout's wiring that the record carries."""
    sized, _ = measured
    return {point.frequency: point for point in predict.sweep(sized, list(POINTS), wiring=False)}


def figure(found, name, k):
    key = f"{name}_{k}"
    assert key in found, f"ngspice printed no {key}"
    value = found[key]
    assert math.isfinite(value), f"{key} = {value}"
    return value


def test_gain_of_each_path_at_0_3_ghz(measured, predicted):
    _, found = measured
    point = predicted[0.3e9]
    outp, outn = figure(found, "path_p", 0), figure(found, "path_n", 0)
    print(f"0.3 GHz: outp {point.outp_db:.3f} dB predicted, {outp:.3f} dB in ngspice; "
          f"outn {point.outn_db:.3f} and {outn:.3f} dB")
    assert point.outp_db == pytest.approx(outp, abs=PATH_DB)
    assert point.outn_db == pytest.approx(outn, abs=PATH_DB)


# (name in ngspice, the prediction's figure, tolerance)
FIGURES = {
    "differential gain": ("diff", lambda point: point.gain_db, GAIN_DB),
    "|Gamma|": ("gamma", lambda point: abs(point.gamma), GAMMA),
    "NF": ("nf", lambda point: point.nf_db, NF_DB),
}


@pytest.mark.parametrize("frequency", list(POINTS))
@pytest.mark.parametrize("name", list(FIGURES))
def test_figure_at_each_frequency(measured, predicted, name, frequency):
    _, found = measured
    printed, figure_of, tolerance = FIGURES[name]
    value = figure(found, printed, list(POINTS).index(frequency))
    ours = figure_of(predicted[frequency])
    print(f"{frequency / 1e9:g} GHz: {name} {ours:.4f} predicted, {value:.4f} in ngspice")
    assert ours == pytest.approx(value, abs=tolerance)


@pytest.mark.parametrize("corner", PHASE_CORNERS)
def test_phase_error_at_2_4_ghz(measured, corner, tmp_path):
    sized, _ = measured
    values = {"vdd": sizing.CORNERS[corner].vdd, "reference": sized.reference * 1e3, "load": sized.output_load,
              "pad": sized.input_load, "source": sized.source, "sweep": SWEEP}
    deck = HEADER.format(corner=corner, **values, **LIBRARIES[corner]) + SKEWED.format(**values)
    phase = figure(simulate(tmp_path, deck, files=(NETLIST,)), "skew", 0)
    ours = predict.sweep(sized, [2.4e9], sizing.CORNERS[corner], wiring=False)[0].phase_error_deg
    print(f"2.4 GHz, {corner}: phase error {ours:.2f} degrees predicted, {phase:.2f} in ngspice")
    assert ours == pytest.approx(phase, abs=PHASE_DEG)


def test_local_loop_gain_as_built(measured):
    # The record's A_VM is with the layout's capacitance (Q1's base wiring against C_1 takes about 3 %);
    # the schematic's is compared with the same prediction without it.
    sized, found = measured
    loop = figure(found, "loop", 0)
    schematic = sizing.node_m_gain(sized, 0.3e9, wiring=False)
    print(f"0.3 GHz: A_VM {sized.local_loop_gain:.3f} in the record, {schematic:.3f} predicted on the schematic, "
          f"{loop:.3f} in ngspice")
    assert sized.local_loop_gain == pytest.approx(sizing.node_m_gain(sized, 0.3e9), rel=1e-9)
    assert schematic == pytest.approx(loop, rel=LOOP)


@pytest.mark.parametrize("corner", PHASE_CORNERS)
def test_phase_error_with_the_layout_wiring_at_2_4_ghz(measured, corner, tmp_path):
    """The prediction with the record's wiring against ngspice on the extracted netlist, which also carries the
    wire resistance that the prediction leaves out."""
    sized, _ = measured
    values = {"vdd": sizing.CORNERS[corner].vdd, "reference": sized.reference * 1e3, "load": sized.output_load,
              "pad": sized.input_load, "source": sized.source, "sweep": SWEEP}
    deck = HEADER.format(corner=corner, **values, **LIBRARIES[corner]) + SKEWED.format(**values)
    phase = figure(simulate(tmp_path, deck, files=(extracted_lna(),)), "skew", 0)
    ours = predict.sweep(sized, [2.4e9], sizing.CORNERS[corner])[0].phase_error_deg
    print(f"2.4 GHz, {corner}: phase error {ours:.2f} degrees predicted with the wiring, {phase:.2f} in ngspice "
          f"on the extracted netlist")
    assert ours == pytest.approx(phase, abs=PHASE_DEG)
