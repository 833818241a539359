import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cauldron_lna import cell, devices, netlist
from cauldron_lna.arrays import Array
from conftest import simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "characterise.py"
ORDERS = CASES / "devices_npn_orders.csv"

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
THERMAL_VOLTAGE = BOLTZMANN * 300.15 / CHARGE  # V at 27 C

# npn13G2 model card at Nx=1 (sg13g2_hbt_mod.lib)
NF = 1.018
RE = 7.13 * 4  # ohm
RBX = 6.93 * 4**0.95  # ohm
RBI = 22.0 * 4**0.95  # ohm

# M3 of the first cut: 30 units at 1.2 mA, source at node M
M3_UNITS = 30
M3_CURRENT = 1.2  # mA
NODE_M = 0.45  # V

# sweep of every committed table
GRID = {
    "npn13g2": (devices.HBT_CORNERS, devices.NPN_VCE, devices.NPN_CURRENTS),
    "nmos": (devices.MOS_CORNERS, devices.NMOS_VSB, devices.NMOS_VDS, devices.MOS_CURRENTS),
    "pmos": (devices.MOS_CORNERS, devices.PMOS_VSD, devices.MOS_CURRENTS),
    "rppd": (devices.RES_CORNERS, devices.RPPD_WIDTHS, devices.RPPD_LENGTHS),
    "cmim": (devices.CAP_CORNERS, devices.CMIM_SIDES),
    "nmirror": (devices.MOS_CORNERS, devices.MIRROR_VDS),
    "pmirror": (devices.MOS_CORNERS, devices.MIRROR_VDS),
}


def reversed_copy(source, folder):
    """The table at source with its rows in the opposite order."""
    lines = source.read_text().splitlines()
    path = folder / f"reversed_{source.name}"
    path.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    return path


# GARBLED INPUTS
@pytest.mark.parametrize("lookup, arguments", [(devices.npn_unit, (0.1,)), (devices.nmos_unit, (0.04,)),
                                               (devices.pmos_unit, (0.1,)), (devices.rppd_ohm, (2.0, 5.0)),
                                               (devices.cmim_farad, (18.2,)), (devices.mirror_ratio, ("nmirror", 0.3))])
def test_unknown_corner_fails(lookup, arguments):
    with pytest.raises(devices.DeviceError, match="corner 'nokit'"):
        lookup(*arguments, "nokit")


@pytest.mark.parametrize("current", [0.0, -0.1, math.nan, math.inf])
def test_bad_current_fails(current):
    with pytest.raises(devices.DeviceError, match="current must be"):
        devices.npn_unit(current)
    with pytest.raises(devices.DeviceError, match="current must be"):
        devices.nmos_unit(current)


@pytest.mark.parametrize("size", [0.0, -2.0, math.nan])
def test_bad_size_fails(size):
    with pytest.raises(devices.DeviceError, match="width must be"):
        devices.rppd_ohm(size, 5.0)
    with pytest.raises(devices.DeviceError, match="side must be"):
        devices.cmim_farad(size)


def test_hot_temperature_fails():
    with pytest.raises(devices.DeviceError, match="temperature 100 C is outside the table's -40 to 85 C"):
        devices.npn_unit(0.1, temperature=100.0)
    with pytest.raises(devices.DeviceError, match="temperature 100 C"):
        devices.rppd_ohm(2.0, 5.0, temperature=100.0)


def test_outside_sweep_fails():
    with pytest.raises(devices.DeviceError, match="current 2 mA is outside the table's 0.01 to 1 mA"):
        devices.npn_unit(2.0)
    with pytest.raises(devices.DeviceError, match="V_DS 1 V is outside"):
        devices.nmos_unit(0.04, vds=1.0)
    with pytest.raises(devices.DeviceError, match="length 40 um is outside"):
        devices.rppd_ohm(2.0, 40.0)
    with pytest.raises(devices.DeviceError, match="side 75 um is outside"):
        devices.cmim_farad(75.0)


@pytest.mark.parametrize("kind, name", [("nmirror", "V_DS"), ("pmirror", "V_SD")])
@pytest.mark.parametrize("drain, shown", [(0.049, "0.049"), (0.901, "0.901")])
def test_drain_outside_mirror_table_fails(kind, name, drain, shown):
    with pytest.raises(devices.DeviceError, match=f"{name} {shown} V is outside the table's 0.05 to 0.9 V"):
        devices.mirror_ratio(kind, drain)


def test_unknown_mirror_kind_fails():
    with pytest.raises(devices.DeviceError, match="unknown mirror kind 'nmos'"):
        devices.mirror_ratio("nmos", 0.3)
    with pytest.raises(devices.DeviceError, match="unknown mirror kind 'pmos'"):
        devices.mirror_vgs("pmos", "tt", 27.0)


def test_garbled_and_missing_mirror_table_fail(tmp_path):
    path = tmp_path / "pmirror.csv"
    committed = (devices.DATA / "pmirror.csv").read_text()
    path.write_text(committed.replace("ss,-40,0.15,0.948397,", "ss,-40,0.15,0.948x97,"))
    with pytest.raises(devices.DeviceError, match="column ratio holds '0.948x97', not a number"):
        devices.mirror_ratio("pmirror", 0.15, "ss", -40.0, path=path)
    with pytest.raises(devices.DeviceError, match="cannot read the nmirror table .*absent.csv"):
        devices.mirror_ratio("nmirror", 0.3, path=tmp_path / "absent.csv")


def test_missing_column_fails():
    with pytest.raises(devices.DeviceError, match="devices_missing_column.csv: missing column.* g_m "):
        devices.table("npn13g2", CASES / "devices_missing_column.csv")


def test_unparsed_value_fails():
    with pytest.raises(devices.DeviceError, match="line 4: column vbe holds '0.79O653', not a number"):
        devices.table("npn13g2", CASES / "devices_unparsed_value.csv")


def test_missing_generator_note_fails():
    with pytest.raises(devices.DeviceError, match="devices_no_generator.csv: the first line must name the generator"):
        devices.table("npn13g2", CASES / "devices_no_generator.csv")


def test_missing_file_and_kind_fail(tmp_path):
    with pytest.raises(devices.DeviceError, match="cannot read the npn13g2 table .*absent.csv"):
        devices.table("npn13g2", tmp_path / "absent.csv")
    with pytest.raises(devices.DeviceError, match="unknown device kind 'npn13g3'"):
        devices.table("npn13g3")


def test_table_is_read_once(tmp_path):
    path = tmp_path / "npn13g2.csv"
    path.write_text(ORDERS.read_text())
    first = devices.table("npn13g2", path)
    path.write_text("garbled\n")
    assert devices.table("npn13g2", path) == first


# ORDER OF THE ROWS
# The case gives every axis in descending order and every value its own, so a lookup that took a row by its
# place instead of its key would return another row's figures.
def test_rows_in_either_order(tmp_path):
    rows = devices.table("npn13g2", ORDERS)
    mean = {name: sum(row[name] for row in rows) / len(rows) for name in devices.VALUES["npn13g2"]}
    for path in (ORDERS, reversed_copy(ORDERS, tmp_path)):
        # table points
        for row in rows:
            unit = devices.npn_unit(row["current_ma"], "typ", row["temperature"], row["vce"], path=path)
            assert all(getattr(unit, name) == pytest.approx(row[name], rel=1e-12) for name in mean)

        # 0.2 mA lies halfway between 0.1 and 0.4 mA in log(current), 56 C and 0.675 V halfway in theirs
        unit = devices.npn_unit(0.2, "typ", 56.0, 0.675, path=path)
        assert {name: getattr(unit, name) for name in mean} == pytest.approx(mean, rel=1e-12)

    with pytest.raises(devices.DeviceError, match="temperature -40 C is outside the table's 27 to 85 C"):
        devices.npn_unit(0.2, "typ", -40.0, path=ORDERS)


@pytest.mark.parametrize("kind", ["rppd", "cmim"])
def test_fits_in_either_order(tmp_path, kind):
    path = reversed_copy(devices.DATA / f"{kind}.csv", tmp_path)
    for corner in devices.CORNERS[kind]:
        for temperature in (-40.0, 0.0, 85.0):
            if kind == "rppd":
                assert devices.rppd_ohm(0.75, 7.5, corner, temperature, path=path) == pytest.approx(
                    devices.rppd_ohm(0.75, 7.5, corner, temperature), rel=1e-12)
            else:
                assert devices.cmim_farad(12.0, corner, temperature, path=path) == pytest.approx(
                    devices.cmim_farad(12.0, corner, temperature), rel=1e-12)


# COMMITTED TABLES
@pytest.mark.parametrize("kind", sorted(GRID))
def test_committed_table_is_a_full_grid(kind):
    path = devices.DATA / f"{kind}.csv"
    assert path.read_text().splitlines()[0].startswith("# generated by scripts/characterise.py with ngspice-")
    corners, *sweeps = GRID[kind]
    rows = devices.table(kind)
    assert len(rows) == len(corners) * len(devices.TEMPERATURES) * math.prod(len(sweep) for sweep in sweeps)
    keys = {tuple(row[name] for name in devices.COLUMNS[kind][:len(sweeps) + 2]) for row in rows}
    assert len(keys) == len(rows)

    # every figure positive but the npn's g_o, which self-heating turns negative at 100 MHz
    for name in devices.VALUES[kind]:
        if (kind, name) != ("npn13g2", "g_o"):
            assert min(row[name] for row in rows) > 0, name


def test_pmos_has_no_body_terms():
    unit = devices.pmos_unit(0.1)
    assert (unit.g_mb, unit.c_sb) == (0.0, 0.0)
    assert 0.3 < unit.vgs < 0.9


# MIRRORS
# A copy with its drain at the reference's V_GS has every terminal voltage of the reference, so its ratio is 1
# but for the interpolation in drain voltage (under 0.03 % here).
@pytest.mark.parametrize("kind", ["nmirror", "pmirror"])
def test_mirror_ratio_at_reference_drain(kind):
    vgs = devices.mirror_vgs(kind, "tt", 27.0)
    ratio = devices.mirror_ratio(kind, vgs, "tt", 27.0)
    print(f"{kind}: ratio {ratio:.5f} at {vgs:.4f} V")
    assert ratio == pytest.approx(1.0, abs=1e-3)


# The pMOS copy at ss, -40 C crosses 0.93 between 0.1 and 0.125 V.
def test_pmos_copy_leaves_ratio_under_125_mv():
    low, high = (devices.mirror_ratio("pmirror", volts, "ss", -40.0) for volts in (0.1, 0.125))
    assert low < 0.93 <= high


# HAND CALCULATIONS
# One Nx=1 unit at 0.1 mA, hbt_typ, 27 C, V_CE 0.45 V. The hand value takes the diode slope nf V_T / I_C and the
# emitter and base resistances of the card. It leaves out the high-injection roll-off of the card's
# ikf = 2.25 mA (the VBIC's q2 is about 0.05 here, which takes about 4 % off g_m), the Early terms of q1 (under
# 1 %) and the 0.5 K of self-heating (0.2 % on V_T). So the table must lie 0 to 6 % below it. I/V_T (3.87 mS)
# lies 13 % above the hand value and fails, as does a factor of 2.
def test_npn_transconductance_against_hand_value():
    unit = devices.npn_unit(0.1, "typ", 27.0, 0.45)
    hand = 1 / (NF * THERMAL_VOLTAGE / 1e-4 + RE + (RBX + RBI) / unit.beta)
    print(f"g_m {unit.g_m * 1e3:.4f} mS, hand value {hand * 1e3:.4f} mS, I/V_T {1e-4 / THERMAL_VOLTAGE * 1e3:.4f} mS")
    assert 0.94 * hand <= unit.g_m <= hand


# The emitter resistance is re of the card, less 0.07 % for xre = -0.42 over the 0.5 K of self-heating, so 1 %
# holds, while the bcs and wcs factors of 0.73 and 1.27 fail. The base resistance is rbx plus rbi / qb. The
# card's sum of 108 ohm holds at qb = 1, and qb lies near 1.2 at 0.1 mA (the reverse Early voltage ver = 5.3 V
# puts q1 near 1.17, high injection adds 4 %), so r_b lies 10 to 18 % below the sum. A factor of 2 fails, and so
# does rbx alone.
@pytest.mark.parametrize("corner, factor_re, factor_rb", [("typ", 1.0, 1.0), ("bcs", 0.73, 0.88)])
def test_npn_resistances_against_model_card(corner, factor_re, factor_rb):
    unit = devices.npn_unit(0.1, corner, 27.0, 0.45)
    print(f"{corner}: r_e {unit.r_e:.4g} ohm (card {factor_re * RE:.4g}), "
          f"r_b {unit.r_b:.4g} ohm (card {factor_rb * (RBX + RBI):.4g})")
    assert unit.r_e == pytest.approx(factor_re * RE, rel=0.01)
    assert 0.82 * factor_rb * (RBX + RBI) <= unit.r_b <= factor_rb * (RBX + RBI)


# The same by hand with qb: q1 = 1 / (1 - vbei / ver) with ver = 5.3 V and the inner V_BE (the table's, less
# I_E r_e), q2 about I_C qb / ikf with ikf = 2.25 mA, and qb = q1 (1 + sqrt(1 + 4 q2)) / 2. Leaving out the Early
# term of the collector side (vbci / vef, under 0.2 %) and taking q2 from the collector current, 3 % holds.
def test_npn_base_resistance_with_base_charge():
    unit = devices.npn_unit(0.1, "typ", 27.0, 0.45)
    q1 = 1 / (1 - (unit.vbe - 1e-4 * RE) / 5.3)
    qb = q1
    for _ in range(5):
        qb = q1 * (1 + math.sqrt(1 + 4 * 1e-4 * qb / 2.25e-3)) / 2
    hand = RBX + RBI / qb
    print(f"r_b {unit.r_b:.4g} ohm, rbx + rbi / qb {hand:.4g} ohm with qb {qb:.3f}")
    assert unit.r_b == pytest.approx(hand, rel=0.03)


# Capacitances of the same unit by hand from the card, Nx = 1 (so each area term takes 0.25 of the Nx = 4 figure).
# C_pi: cje = 8.418 fF * 0.25^0.975 at an inner V_BE near 0.788 V, above fc pe = 0.736 V, where the junction charge
# runs on its linear extension (1 - fc)^(-1 - me) (1 - fc (1 + me) + me v / pe) = 1.253; the overlap
# cbeo = 0.8 fF * 0.25^0.975; and the diffusion term tf g, with tf = 0.208 ps and g = I_C / (nf V_T).
# C_mu: cjc = 0.25 * 1.53 fF and the extrinsic cjep = 0.25 * 3.56 fF, both at about 0.35 V forward with
# pc = 0.558 V and mc = 0.12, so (1 - 0.35 / 0.558)^-0.12 = 1.124, and the overlap cbco = 0.25 * 2.36 fF.
# Left out: the smoothing of aje = -0.5, tf's bias terms (under 0.1 % at 0.1 mA) and the divide by qb of the
# diffusion charge, so 10 % holds, while a factor of 2 or C_mu counted in C_pi fails.
def test_npn_capacitances_against_model_card():
    unit = devices.npn_unit(0.1, "typ", 27.0, 0.45)
    c_pi = 8.418e-15 * 0.25 ** 0.975 * 1.253 + 0.8e-15 * 0.25 ** 0.975 + 0.208e-12 * 1e-4 / (NF * THERMAL_VOLTAGE)
    c_mu = (0.25 * 1.53e-15 + 0.25 * 3.56e-15) * 1.124 + 0.25 * 2.36e-15
    print(f"c_pi {unit.c_pi * 1e15:.3f} fF (hand {c_pi * 1e15:.3f}), c_mu {unit.c_mu * 1e15:.3f} fF (hand {c_mu * 1e15:.3f})")
    assert unit.c_pi == pytest.approx(c_pi, rel=0.10)
    assert unit.c_mu == pytest.approx(c_mu, rel=0.10)


# Both vbic_rbx factors scale rbx and rbi together, and qb moves by under 0.2 % between the corners at a fixed
# current, so the bcs base resistance is 0.88 of the typical one within 1 %. A bcs/wcs swap gives 1.12.
def test_npn_base_resistance_at_best_corner():
    assert devices.npn_unit(0.1, "bcs").r_b == pytest.approx(0.88 * devices.npn_unit(0.1, "typ").r_b, rel=0.01)


# M3's gate sits at node M plus V_GS of one unit at 0.04 mA, with V_SB 0.45 V and outn at 0.99 V.
@pytest.mark.parametrize("corner, temperature, expected", [("ss", -40.0, 1.06), ("tt", 27.0, 0.97)])
def test_m3_gate_voltage(corner, temperature, expected):
    unit = devices.nmos_unit(M3_CURRENT / M3_UNITS, corner, temperature, vsb=NODE_M, vds=0.99 - NODE_M)
    gate = NODE_M + unit.vgs
    print(f"M3 gate at {corner}, {temperature:g} C: {gate:.4f} V")
    assert gate == pytest.approx(expected, abs=0.03)


# The netlister's own models of rppd (the body over w + 12 nm, both heads, their temperature coefficients) and
# cmim (area and edge terms) leave out only the r3_cmc bias terms, under 1 ppm at 0.1 V, so 1 % holds.
@pytest.mark.parametrize("corner", devices.RES_CORNERS)
@pytest.mark.parametrize("temperature", devices.TEMPERATURES)
@pytest.mark.parametrize("name", ["rl1_array", "rl2_array", "rb_array"])
def test_rppd_against_netlister(design, name, corner, temperature):
    array = design[name]
    stated = netlist.unit_resistance(array, f"res_{corner}", temperature)
    assert devices.rppd_ohm(array.width, array.length, corner, temperature) == pytest.approx(stated, rel=0.01)


def test_cmim_against_netlister(design):
    array = design["c1_array"]
    stated = netlist.capacitance(Array(name="square", kind="cmim", units=1, side=array.side))
    assert devices.cmim_farad(array.side) * 1e15 == pytest.approx(stated, rel=0.01)


# NGSPICE
# A second simulation of M3: 30 separate units at tt, 27 C, source 0.45 V, drain 1.07 V, the gate swept until
# the units draw 1.2 mA. Between the units and the table there is only the interpolation in V_DS (0.62 V between
# 0.55 and 0.8 V), well under 1 % on each figure, so 2 % holds. The whole gate capacitance Im(y_gg) / w is
# c_gs + c_gd + c_gb of the table.
def test_m3_array_against_table_ngspice(tmp_path):
    units = "\n".join(f"XM{k + 1} d g s 0 sg13_lv_nmos w=10u l=0.13u ng=2" for k in range(M3_UNITS))
    deck = (f"* M3 of {M3_UNITS} units at {M3_CURRENT:g} mA\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
            f".option reltol=1e-6\n\n{units}\n\nVD d 0 dc 1.07 ac 0\nVG g 0 dc 0.95 ac 0\nVS s 0 dc {NODE_M} ac 0\n\n"
            ".control\n"
            f"dc vg 0.85 1.1 0.2m\nmeas dc vgate when i(vd)={-M3_CURRENT / 1000}\nalter vg dc = vgate\nop\n"
            "let vgs = v(g) - v(s)\nlet current = -i(vd)\necho \"vgs = $&vgs\"\necho \"current = $&current\"\n"
            "alter @vg[acmag] = 1\nac lin 1 100meg 100meg\n"
            "let gm = real(-i(vd))\nlet cgg = imag(-i(vg)) / (2 * pi * 1e8)\necho \"gm = $&gm\"\necho \"cgg = $&cgg\"\n"
            "alter @vg[acmag] = 0\nalter @vd[acmag] = 1\nac lin 1 100meg 100meg\n"
            "let cgd = -imag(-i(vg)) / (2 * pi * 1e8)\necho \"cgd = $&cgd\"\n"
            "alter @vd[acmag] = 0\nalter @vs[acmag] = 1\nac lin 1 100meg 100meg\n"
            "let cgs = -imag(-i(vg)) / (2 * pi * 1e8)\necho \"cgs = $&cgs\"\n.endc\n.end\n")
    found = simulate(tmp_path, deck)

    unit = devices.nmos_unit(M3_CURRENT / M3_UNITS, "tt", 27.0, vsb=NODE_M, vds=1.07 - NODE_M)
    gate = M3_UNITS * (unit.c_gs + unit.c_gd)
    print(f"V_GS {found['vgs']:.5g} V (table {unit.vgs:.5g}), g_m {found['gm'] * 1e3:.5g} mS "
          f"(table {M3_UNITS * unit.g_m * 1e3:.5g}), c_gs + c_gd {(found['cgs'] + found['cgd']) * 1e15:.5g} fF "
          f"(table {gate * 1e15:.5g}), Im(y_gg)/w {found['cgg'] * 1e15:.5g} fF")
    assert found["current"] == pytest.approx(M3_CURRENT / 1000, rel=1e-3)
    assert found["vgs"] == pytest.approx(unit.vgs, rel=0.02)
    assert found["gm"] == pytest.approx(M3_UNITS * unit.g_m, rel=0.02)
    assert found["cgs"] + found["cgd"] == pytest.approx(gate, rel=0.02)
    assert found["cgg"] == pytest.approx(gate + M3_UNITS * unit.c_gb, rel=0.02)


# A pMOS mirror written afresh at ss, -40 C with the copy at V_SD 0.15 V, a point of the table. The ratio is
# taken against the fed current, which differs from the reference's drain current only by the gate currents
# (under 1e-5 of it), so 0.2 % holds.
def test_pmos_mirror_against_table_ngspice(tmp_path):
    unit = cell.PMOS_MIRROR
    size = f"w={2 * unit['finger_width']:g}u l={unit['length']:g}u ng=2"
    current = unit["current"] / 1000
    deck = (f"* pMOS mirror at V_SD 0.15 V\n.lib cornerMOSlv.lib mos_ss\n.temp -40\n.option reltol=1e-6\n\n"
            f"XMR g g s s sg13_lv_pmos {size}\nXMC d g s s sg13_lv_pmos {size}\nIREF g 0 dc {current:g}\n"
            "VSUPPLY s 0 dc 1.2\nVD d 0 dc 1.05\n.nodeset v(g)=0.7\n\n"
            f".control\nop\nlet ratio = i(vd) / {current:g}\nlet vsg = 1.2 - v(g)\n"
            "echo \"ratio = $&ratio\"\necho \"vsg = $&vsg\"\n.endc\n.end\n")
    found = simulate(tmp_path, deck)

    ratio, vsg = devices.mirror_ratio("pmirror", 0.15, "ss", -40.0), devices.mirror_vgs("pmirror", "ss", -40.0)
    print(f"ratio {found['ratio']:.6f} (table {ratio:.6f}), V_SG {found['vsg']:.6f} V (table {vsg:.6f})")
    assert found["ratio"] == pytest.approx(ratio, rel=0.002)
    assert found["vsg"] == pytest.approx(vsg, rel=0.002)


# The slice that the script writes again must equal the committed rows exactly.
def test_regenerated_slice_ngspice(tmp_path):
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run([sys.executable, str(SCRIPT), "--kind", "npn13g2", "--corner", "typ", "--temperature", "27",
                          "--out", str(tmp_path)], capture_output=True, text=True, env=environment, timeout=900)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    regenerated = (tmp_path / "npn13g2.csv").read_text().splitlines()
    committed = (devices.DATA / "npn13g2.csv").read_text().splitlines()
    assert regenerated[:2] == committed[:2]
    assert regenerated[2:] == [line for line in committed[2:] if line.startswith("typ,27,")]
    assert len(regenerated[2:]) == len(devices.NPN_VCE) * len(devices.NPN_CURRENTS)
