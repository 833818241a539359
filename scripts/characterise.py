#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Use the package of this tree, as the tests do, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

from cauldron_lna import cell, devices, netlist  # noqa: E402
from cauldron_lna.arrays import Array  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")
WORKERS = 6
HANG_GUARD = 900  # s, a hung ngspice only
FREQUENCY = 100e6  # Hz
OMEGA = 2 * math.pi * FREQUENCY
CURRENT_TOLERANCE = 1e-3  # of the target
VOLTAGE_TOLERANCE = 1e-4  # V
NOMINAL_KELVIN = 300.15  # tnom of the VBIC card, 27 C

# BIASES
PMOS_SOURCE = 1.2  # V, source and n-well
RPPD_VOLTAGE = 0.1  # V across a segment

# An npn's loop takes 1e6 V/A of current error. A MOS gate takes 0.5 V for 100 % of error instead, because the
# PSP's operating points at 1e6 V/A converge only with gmin stepping.
NPN_GAIN = 1e6  # V/A
MOS_SWING = 0.5  # V
SETTLING = 10  # moves of the loop's offset

# corner libraries
LIBRARIES = {"npn13g2": ("cornerHBT.lib", "hbt_"), "nmos": ("cornerMOSlv.lib", "mos_"),
             "pmos": ("cornerMOSlv.lib", "mos_"), "rppd": ("cornerRES.lib", "res_"), "cmim": ("cornerCAP.lib", "cap_"),
             "nmirror": ("cornerMOSlv.lib", "mos_"), "pmirror": ("cornerMOSlv.lib", "mos_")}

# mirror units
MIRRORS = {"nmirror": ("nmos", cell.NMOS_MIRROR), "pmirror": ("pmos", cell.PMOS_MIRROR)}
MIRROR_FINGERS = 2
MIRROR_GATE = 0.7  # V, V_GS or V_SG to start from

# OUTPUT OF NGSPICE
RESULT = re.compile(r"^(\S+) = (\S+?)(?:,(\S+))?$")
MARKER = re.compile(r"^(point|drive) (\w+)$")
PROGRESS = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: ",
    r"^Doing analysis at TEMP = \S+ and TNOM = \S+$",
    r"^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    r"^ Reference value : +\S+$",
    r"^Note: Simulation executed from \.control section\s*$",
)]


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    kind: str
    corner: str
    temperature: float
    bias: tuple = ()  # vce; vsb and vds; or vsd

    @property
    def name(self):
        return "_".join([self.kind, self.corner, f"{self.temperature:g}C", *(f"{value:g}V" for value in self.bias)])


# BENCHES
def header(job, title):
    library, prefix = LIBRARIES[job.kind]
    return [f"* {title}", f".lib {library} {prefix}{job.corner}", f".temp {job.temperature:g}",
            ".option reltol=1e-6", ""]


def held(terminal, volts):
    """A terminal held at a DC voltage by its own source, with a sense source for its current."""
    return [f"VS{terminal} {terminal}feed {terminal} dc 0", f"V{terminal} {terminal}feed 0 dc {volts:g} ac 0"]


def coupled(terminal):
    """A terminal fed at DC through its feed node, and driven in AC through 1 F from its own source."""
    return [f"VS{terminal} {terminal}feed {terminal} dc 0", f"C{terminal} {terminal}feed {terminal}ac 1",
            f"V{terminal} {terminal}ac 0 dc 0 ac 0"]


def forced(output, volts, control, error):
    """The output terminal held at its voltage, and the control terminal driven from 'offset' by error, a
    voltage that grows with the shortfall of the output current against 'target'."""
    # The loop drives the control through a 1 GH choke, so it is open at 100 MHz, and the AC source enters
    # through 1 F.
    return [*held(output, volts), "VTARGET target 0 dc 1", "VOFFSET offset 0 dc 0",
            f"BL ctrl 0 V = v(offset) + {error}", f"LL ctrl {control}feed 1e9", *coupled(control)]


def control(points, guess, prints, drives, ports):
    """Bias each point by its current, print its DC values, then the port currents with each port driven."""
    lines = [".control", "set numdgt=12"]
    for k, current in enumerate(points):
        # Start the loop's offset from the guess, then move it to the settled control voltage. The current
        # error falls by 1 + g_m times the loop's V/A each time.
        lines += ["", f"alter @vtarget[dc] = {current / 1000:.9g}", f"alter @voffset[dc] = {guess:g}", "op"]
        lines += ["let settled = v(ctrl)", "alter voffset dc = settled", "op"] * SETTLING
        lines += [f"echo \"point {k}\"", f"print {' '.join(prints)}"]
        for port in drives:
            lines += [f"alter @v{port}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"echo \"drive {port}\"",
                      f"print {' '.join(f'i(vs{terminal})' for terminal in ports)}", f"alter @v{port}[acmag] = 0"]
        lines.append("destroy all")
    return lines + [".endc", ".end", ""]


NPN_PRINTS = ["v(b)", "v(c)", "v(e)", "v(xq.t)", "i(vsc)", "i(vsb)", "i(vse)", "@q.xq.qnpn13g2[vbe]",
              "@q.xq.qnpn13g2[gx]", "@xq:npn13g2_nx_vbic[rbx]", "@xq:npn13g2_nx_vbic[xrb]"]
MOS_PRINTS = ["v(g)", "v(d)", "v(s)", "v(b)", "i(vsd)", "i(vsg)", "i(vss)", "i(vsb)"]
# the PSP's own saturation voltage, positive for either polarity
SATURATION = {"nmos": "@n.xm.nsg13_lv_nmos[vdss]", "pmos": "@n.xm.nsg13_lv_pmos[vdss]"}


def npn_deck(job):
    (vce,) = job.bias
    lines = header(job, f"npn13G2 unit at V_CE {vce:g} V")
    lines += ["XQ c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u", "", "* BIAS",
              *forced("c", vce, "b", f"{NPN_GAIN:g} * (v(target) - i(vsc))"), *held("e", 0), "",
              "* Start the thermal node at 0 K of rise, because the VBIC otherwise meets a NaN in its first step.",
              ".nodeset v(xq.t)=0", ""]
    return "\n".join(lines + control(devices.NPN_CURRENTS, 0.8, NPN_PRINTS, ("b", "c"), ("b", "c")))


def nmos_deck(job):
    vsb, vds = job.bias
    lines = header(job, f"lv nMOS unit at V_SB {vsb:g} V, V_DS {vds:g} V")

    # Sense the source, because GIDL lets the drain draw the target current with the gate volts below the
    # source, a second state of a loop on the drain current.
    lines += ["XM d g s b sg13_lv_nmos w=10u l=0.13u ng=2", "", "* BIAS",
              *forced("d", vsb + vds, "g", f"{MOS_SWING:g} * (1 + i(vss) / v(target))"), *held("s", vsb),
              *held("b", 0), ""]
    ports = ("g", "d", "s", "b")
    return "\n".join(lines + control(devices.MOS_CURRENTS, vsb + 0.6, MOS_PRINTS + [SATURATION["nmos"]], ports, ports))


def pmos_deck(job):
    (vsd,) = job.bias
    lines = header(job, f"lv pMOS unit at V_SD {vsd:g} V")

    # source sensed, as for the nMOS
    lines += ["XM d g s b sg13_lv_pmos w=10u l=0.13u ng=2", "", "* BIAS",
              *forced("d", PMOS_SOURCE - vsd, "g", f"-{MOS_SWING:g} * (1 - i(vss) / v(target))"),
              *held("s", PMOS_SOURCE), *held("b", PMOS_SOURCE), ""]
    return "\n".join(lines + control(devices.MOS_CURRENTS, PMOS_SOURCE - 0.6, MOS_PRINTS + [SATURATION["pmos"]],
                                     ("g", "d", "s"), ("g", "d", "s", "b")))


def segments():
    sizes = itertools.product(devices.RPPD_WIDTHS, devices.RPPD_LENGTHS)
    return [Array(name=f"segment{k}", kind="rppd", units=1, width=width, length=length, connection="series")
            for k, (width, length) in enumerate(sizes)]


def squares():
    return [Array(name=f"square{k}", kind="cmim", units=1, side=side) for k, side in enumerate(devices.CMIM_SIDES)]


def passive_deck(job):
    """Every rppd segment or cmim square as the netlister writes it, each across its own source."""
    arrays = segments() if job.kind == "rppd" else squares()
    lines = header(job, f"{job.kind} units")
    for k, array in enumerate(arrays):
        lines += [netlist.subcircuit(array), f"X{k} t{k} 0 0 {array.name}",
                  f"V{k} t{k} 0 dc {RPPD_VOLTAGE if job.kind == 'rppd' else 0:g} ac 1", ""]
    analysis = "op" if job.kind == "rppd" else f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    lines += [".control", "set numdgt=12", analysis, "echo \"point 0\"",
              f"print {' '.join(f'i(v{k})' for k in range(len(arrays)))}", ".endc", ".end", ""]
    return "\n".join(lines)


MIRROR_PRINTS = ["v(g)", "v(d)", "i(vsd)", "i(vsr)"]


def mirror_deck(job):
    """A diode-connected reference unit fed its unit current and a copy on its gate, the copy's drain stepped
    through the drain voltages."""
    polarity, unit = MIRRORS[job.kind]
    source = "0" if polarity == "nmos" else "s"
    size = f"w={MIRROR_FINGERS * unit['finger_width']:g}u l={unit['length']:g}u ng={MIRROR_FINGERS}"
    lines = header(job, f"lv {'nMOS' if polarity == 'nmos' else 'pMOS'} mirror unit and its copy")
    lines += [f"XMR r g {source} {source} sg13_lv_{polarity} {size}",
              f"XMC d g {source} {source} sg13_lv_{polarity} {size}", "", "* BIAS"]

    # The sense source VSR carries the reference's drain current, without the gate currents of either unit.
    if polarity == "nmos":
        lines += [f"IREF 0 g dc {unit['current'] / 1000:g}", "VSR g r dc 0", *held("d", devices.MIRROR_VDS[0]), ""]
    else:
        lines += [f"IREF g 0 dc {unit['current'] / 1000:g}", "VSR g r dc 0", f"VSUPPLY s 0 dc {PMOS_SOURCE:g}",
                  *held("d", PMOS_SOURCE - devices.MIRROR_VDS[0]), ""]

    # Start every operating point from a gate near its answer, because from 0 V each one needs gmin stepping.
    gate = MIRROR_GATE if polarity == "nmos" else PMOS_SOURCE - MIRROR_GATE
    lines += [f".nodeset v(g)={gate:g} v(r)={gate:g}", "", ".control", "set numdgt=12"]
    for k, volts in enumerate(devices.MIRROR_VDS):
        drain = volts if polarity == "nmos" else PMOS_SOURCE - volts
        lines += ["", f"alter @vd[dc] = {drain:g}", "op", f"echo \"point {k}\"", f"print {' '.join(MIRROR_PRINTS)}"]
    return "\n".join(lines + [".endc", ".end", ""])


DECKS = {"npn13g2": npn_deck, "nmos": nmos_deck, "pmos": pmos_deck, "rppd": passive_deck, "cmim": passive_deck,
         "nmirror": mirror_deck, "pmirror": mirror_deck}


# RUNS
def simulate(job, deck):
    """Run one deck in its own folder and return its points, each {"dc": values, port: values}."""
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with tempfile.TemporaryDirectory(prefix=f"characterise_{job.name}_") as folder:
        shutil.copy(KIT / ".spiceinit", Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                 text=True, timeout=HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise RunError(f"{job.name}: ngspice hung for {HANG_GUARD} s") from None
    if run.returncode != 0:
        raise RunError(f"{job.name}: ngspice exited with {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    for line in run.stderr.splitlines():
        if line.strip():
            raise RunError(f"{job.name}: ngspice message {line.strip()!r}")

    points, section = {}, None
    for line in run.stdout.splitlines():
        marker, result = MARKER.match(line), RESULT.match(line)
        if marker and marker[1] == "point":
            section = points.setdefault(marker[2], {}).setdefault("dc", {})
        elif marker:
            if section is None:
                raise RunError(f"{job.name}: port currents before the first point")
            section = points[list(points)[-1]].setdefault(marker[2], {})
        elif result and section is not None:
            try:
                value = float(result[2]) if result[3] is None else complex(float(result[2]), float(result[3]))
            except ValueError:
                raise RunError(f"{job.name}: unparsed value in {line!r}") from None
            section[result[1]] = value
        elif not any(pattern.match(line) for pattern in PROGRESS):
            raise RunError(f"{job.name}: unparsed ngspice line {line!r}")
    return points


def values(job, found, names):
    """The values of names from one section of a point, each finite and present."""
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{job.name}: no {', '.join(missing)} in the output")
    result = [found[name] for name in names]
    if not all(math.isfinite(abs(value)) for value in result):
        raise RunError(f"{job.name}: a value that is not finite among {', '.join(names)}")
    return result


def admittance(job, point, ports):
    """y[i, j], the current into terminal i for 1 V on terminal j; each sense source's current flows into its
    terminal."""
    return {(i, j): value for j in ports
            for i, value in zip(ports, values(job, point.get(j, {}), [f"i(vs{i})" for i in ports]))}


def check(job, current, forced_current, voltage, forced_voltage):
    if abs(forced_current - current) > CURRENT_TOLERANCE * current:
        raise RunError(f"{job.name}: forced {forced_current * 1000:.6g} mA against the target {current * 1000:.6g} mA")
    if abs(forced_voltage - voltage) > VOLTAGE_TOLERANCE:
        raise RunError(f"{job.name}: output held at {forced_voltage:.6g} V against {voltage:.6g} V")


def npn_rows(job, points):
    (vce,) = job.bias
    rows = []
    for k, current_ma in enumerate(devices.NPN_CURRENTS):
        point = points.get(str(k), {})
        found = values(job, point.get("dc", {}), NPN_PRINTS)
        base, collector, emitter, rise, i_c, i_b, i_e, vbe_internal, g_x, rbx, xrb = found
        check(job, current_ma / 1000, i_c, vce, collector - emitter)
        y = admittance(job, point, ("b", "c"))

        # The VBIC's internal nodes cannot be read, so r_b is rbx at the device temperature (self-heating
        # included) plus 1/gx, the intrinsic rbi/qb, and r_e is what is left of V_BE over I_E.
        kelvin = job.temperature + 273.15 + rise
        r_b = rbx * (kelvin / NOMINAL_KELVIN) ** xrb + 1 / g_x
        r_e = (base - emitter - vbe_internal - i_b * r_b) / -i_e

        # capacitances from the admittances
        c_mu = -y["b", "c"].imag / OMEGA  # b-c, from y_bc
        c_pi = y["b", "b"].imag / OMEGA - c_mu  # b-e, the rest of y_bb
        c_cs = y["c", "c"].imag / OMEGA - c_mu  # c-substrate, the rest of y_cc
        rows.append((vce, current_ma, base - emitter, i_c / i_b, y["c", "b"].real, r_b, r_e, c_pi, c_mu, c_cs,
                     y["c", "c"].real))
    return rows


def nmos_rows(job, points):
    vsb, vds = job.bias
    rows = []
    for k, current_ma in enumerate(devices.MOS_CURRENTS):
        point = points.get(str(k), {})
        gate, drain, source, i_d, vdsat = values(job, point.get("dc", {}),
                                                 ["v(g)", "v(d)", "v(s)", "i(vsd)", SATURATION["nmos"]])
        check(job, current_ma / 1000, i_d, vds, drain - source)
        y = admittance(job, point, ("g", "d", "s", "b"))

        # capacitances between two terminals, from the off-diagonal admittance
        c_gs = -y["g", "s"].imag / OMEGA
        c_gd = -y["g", "d"].imag / OMEGA
        c_db = -y["b", "d"].imag / OMEGA  # into the bulk for a volt on the drain
        c_sb = -y["b", "s"].imag / OMEGA
        c_gb = -y["b", "g"].imag / OMEGA
        rows.append((vsb, vds, current_ma, gate - source, y["d", "g"].real, y["d", "b"].real, y["d", "d"].real,
                     c_gs, c_gd, c_db, c_sb, c_gb, vdsat))
    return rows


def pmos_rows(job, points):
    (vsd,) = job.bias
    rows = []
    for k, current_ma in enumerate(devices.MOS_CURRENTS):
        point = points.get(str(k), {})
        gate, drain, source, i_d, vdsat = values(job, point.get("dc", {}),
                                                 ["v(g)", "v(d)", "v(s)", "i(vsd)", SATURATION["pmos"]])
        check(job, current_ma / 1000, -i_d, vsd, source - drain)
        y = admittance(job, point, ("g", "d", "s"))
        bulk = values(job, point.get("d", {}), ["i(vsb)"])[0]
        bulk_for_gate = values(job, point.get("g", {}), ["i(vsb)"])[0]

        # magnitudes, so that every figure is positive
        c_gs = abs(y["g", "s"].imag) / OMEGA
        c_gd = abs(y["g", "d"].imag) / OMEGA
        c_db = abs(bulk.imag) / OMEGA  # n-well current for a volt on the drain
        c_gb = abs(bulk_for_gate.imag) / OMEGA
        rows.append((vsd, current_ma, source - gate, abs(y["d", "g"].real), abs(y["d", "d"].real), c_gs, c_gd,
                     c_db, c_gb, vdsat))
    return rows


def passive_rows(job, points):
    arrays = segments() if job.kind == "rppd" else squares()
    currents = values(job, points.get("0", {}).get("dc", {}), [f"i(v{k})" for k in range(len(arrays))])
    if job.kind == "rppd":
        return [(array.width, array.length, RPPD_VOLTAGE / -current) for array, current in zip(arrays, currents)]
    return [(array.side, -current.imag / OMEGA) for array, current in zip(arrays, currents)]


def mirror_rows(job, points):
    polarity, unit = MIRRORS[job.kind]
    rows = []
    for k, volts in enumerate(devices.MIRROR_VDS):
        gate, drain, copy, reference = values(job, points.get(str(k), {}).get("dc", {}), MIRROR_PRINTS)
        if polarity == "pmos":
            gate, drain, copy, reference = PMOS_SOURCE - gate, PMOS_SOURCE - drain, -copy, -reference
        check(job, unit["current"] / 1000, reference, volts, drain)
        rows.append((volts, copy / reference, gate))
    return rows


ROWS = {"npn13g2": npn_rows, "nmos": nmos_rows, "pmos": pmos_rows, "rppd": passive_rows, "cmim": passive_rows,
        "nmirror": mirror_rows, "pmirror": mirror_rows}


def characterise(job):
    """The table rows of one job: corner, temperature, then its sweep and values."""
    rows = ROWS[job.kind](job, simulate(job, DECKS[job.kind](job)))
    return [(job.corner, job.temperature, *row) for row in rows]


# TABLES
def jobs(kind, corners, temperatures):
    if kind == "npn13g2":
        biases = [(vce,) for vce in devices.NPN_VCE]
    elif kind == "nmos":
        biases = [(vsb, vds) for vsb in devices.NMOS_VSB for vds in devices.NMOS_VDS]
    elif kind == "pmos":
        biases = [(vsd,) for vsd in devices.PMOS_VSD]
    else:
        biases = [()]
    return [Job(kind, corner, temperature, bias)
            for corner in corners for temperature in temperatures for bias in biases]


def version():
    with tempfile.TemporaryDirectory(prefix="characterise_version_") as folder:
        run = subprocess.run(["ngspice", "-v"], cwd=folder, capture_output=True, text=True, timeout=HANG_GUARD)
    found = re.search(r"ngspice-\S+", run.stdout)
    if run.returncode != 0 or not found:
        raise RunError(f"ngspice -v names no version\n{run.stdout}{run.stderr}")
    return found[0]


def text(kind, rows, ngspice):
    """The CSV of a kind, rows in the kit's corner order, then by temperature, sweep and current."""
    order = devices.CORNERS[kind]
    lines = [f"# generated by {devices.GENERATOR} with {ngspice}; do not edit", ",".join(devices.COLUMNS[kind])]
    for row in sorted(rows, key=lambda row: (order.index(row[0]), *row[1:])):
        lines.append(",".join([row[0], *(f"{value:.6g}" for value in row[1:])]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the unit devices in ngspice and write their tables.")
    parser.add_argument("--kind", action="append", choices=list(devices.COLUMNS), help="device kind (all by default)")
    parser.add_argument("--corner", action="append", help="corner without its prefix, such as typ or tt")
    parser.add_argument("--temperature", action="append", type=float, help="C, one of -40, 27 and 85")
    parser.add_argument("--out", type=Path, default=ROOT / "src" / "cauldron_lna" / "data", help="output folder")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, at most {WORKERS}")
    options = parser.parse_args(argv)
    if not 1 <= options.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")
    if not shutil.which("ngspice"):
        parser.error("ngspice is not on PATH")
    if not (KIT / ".spiceinit").is_file():
        parser.error(f"no {KIT / '.spiceinit'}; set PDK_ROOT")

    # selection
    kinds = options.kind or list(devices.COLUMNS)
    temperatures = options.temperature or list(devices.TEMPERATURES)
    unknown = [f"{value:g}" for value in temperatures if value not in devices.TEMPERATURES]
    if unknown:
        parser.error(f"temperature {', '.join(unknown)} C is not one of the table's {devices.TEMPERATURES}")
    selected = []
    for kind in kinds:
        corners = [corner for corner in devices.CORNERS[kind] if not options.corner or corner in options.corner]
        if not corners:
            parser.error(f"{kind} has none of the corners {', '.join(options.corner)} "
                         f"(known: {', '.join(devices.CORNERS[kind])})")
        selected += jobs(kind, corners, temperatures)
    known = {corner for kind in kinds for corner in devices.CORNERS[kind]}
    stray = sorted(set(options.corner or ()) - known)
    if stray:
        parser.error(f"unknown corner {', '.join(stray)} for {', '.join(kinds)}")

    # runs
    ngspice = version()
    failures, rows = [], {kind: [] for kind in kinds}
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        for job, result in zip(selected, [pool.submit(characterise, job) for job in selected]):
            try:
                rows[job.kind] += result.result()
            except RunError as error:
                failures.append(str(error))
    if failures:
        print("\n".join(failures), file=sys.stderr)
        print(f"characterise: {len(failures)} of {len(selected)} runs failed; no table written", file=sys.stderr)
        return 1

    # tables
    options.out.mkdir(parents=True, exist_ok=True)
    for kind in kinds:
        path = options.out / f"{kind}.csv"
        partial = path.with_suffix(".csv.partial")
        partial.write_text(text(kind, rows[kind], ngspice))
        partial.replace(path)
        print(f"{path}: {len(rows[kind])} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
