#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Use the package of this tree, as the tests do, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

from cauldron_lna import cell, netlist, predict  # noqa: E402
from cauldron_lna.arrays import Array  # noqa: E402

SIZING = ROOT / "build" / "lna" / "sizing.json"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CONFIG = ROOT / "signoff" / "lna.toml"
BENCHES = {"ac": ("gain_min_db", "imbalance_max_db", "phase_error_max_deg"), "noise": ("nf_max_db",)}
CORNERS = ("tt", "slow_hot", "fast_cold")
WORKERS = 4
HANG_GUARD = 900  # s, a hung ngspice only

# LEVERS
M3_UNITS = (16, 20, 24, 28, 32, 41)
M3_DEVICES = (1, 2, 4)  # M3 drawn as this many devices a form, at the sized total gate width, beside the units
TRIMS = (0.0, 20e-15, 40e-15, 60e-15)  # F
GATE_DECOUPLERS = (1e-12, 2e-12, 4e-12, 8e-12)  # F
GATE_RESISTANCES = (0.0, 3.0, 10.0, 30.0)  # ohm
LOAD_FACTORS = (0.9, 1.0, 1.1)

# ngspice's own words for a run whose numbers are worthless
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I)
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


class StudyError(Exception):
    pass


# NETLIST EDITS

def m3_form(text, fingers):
    """The lna_m3 subckt rewritten as devices of the given fingers, same total gate width, same dummies."""
    start = text.index(".subckt lna_m3 ")
    end = text.index(".ends lna_m3", start)
    lines = text[start:end].rstrip("\n").split("\n")
    dummies = [line for line in lines if line.startswith("XMD")]
    total = sum(int(re.search(r"ng=(\d+)", line)[1]) for line in lines if line.startswith("XM") and line not in dummies)
    if total % fingers:
        raise StudyError(f"M3's {total} fingers do not split into devices of {fingers}")
    size = f"w={netlist.um(cell.CORE_FINGER * fingers)} l={netlist.um(cell.CORE_LENGTH)} ng={fingers}"
    devices = [f"XM{i + 1} d g s vss sg13_lv_nmos {size}" for i in range(total // fingers)]
    return text[:start] + "\n".join([lines[0], *devices, "* dummies", *dummies]) + "\n" + text[end:]


def gate_resistor(text, ohm):
    line = "Xm3 outn g3 m vss lna_m3"
    if text.count(line) != 1:
        raise StudyError(f"the lna subckt has no single line {line!r}")
    return text.replace(line, f"Xm3 outn g3m m vss lna_m3\nRg3 g3m g3 {ohm:g}")


def layout_wiring(text, sizing):
    """M3's drain bus to node m, and each wired net's capacitance to vss, as the sizing record carries them."""
    if not text.endswith(".ends lna\n"):
        raise StudyError("the lna netlist does not end with its .ends line")
    wiring = [f"Cm3bus outn m {sizing.m3_bus * sizing.m3_units:.4g}"]
    wiring += [f"Cw{net} {net} vss {farad:.4g}" for net, farad in predict.wired(sizing).items()]
    return text[:-len(".ends lna\n")] + "\n".join(wiring) + "\n.ends lna\n"


def points(sized):
    """(lever, value, netlist text) in the table's order, each value applied alone to the sized design."""
    def text(sizing, edit=None):
        found = netlist.lna(cell.arrays(sizing), sizing.summary)
        return edit(found) if edit else found

    found = []
    for count in M3_UNITS:
        found.append(("M3 units", f"{count}", text(replace(sized, m3_units=count))))
    width = sized.m3_units * Array.FINGERS
    forms = [Array.FINGERS] + sorted({width // count for count in M3_DEVICES if width % count == 0}, reverse=False)
    for fingers in sorted(set(forms)):
        found.append(("M3 form", f"{width // fingers} x {fingers}f",
                      text(sized, lambda spice, fingers=fingers: m3_form(spice, fingers))))
    for farad in TRIMS:
        trimmed = text(replace(sized, C_trim=farad))
        if farad > 0 and "Xct outp vss vss lna_ct" not in trimmed:
            raise StudyError(f"C_trim {farad:g} F gives no Xct outp vss vss lna_ct line")
        found.append(("trim cmim", f"{farad * 1e15:g} fF", trimmed))
    found.append(("layout wiring", "none", text(sized)))
    found.append(("layout wiring", "added", text(sized, lambda spice: layout_wiring(spice, sized))))
    for farad in GATE_DECOUPLERS:
        found.append(("cg3", f"{farad * 1e12:g} pF", text(replace(sized, gate_decoupler=farad))))
    for ohm in GATE_RESISTANCES:
        edit = (lambda spice, ohm=ohm: gate_resistor(spice, ohm)) if ohm > 0 else None
        found.append(("M3 gate R", f"{ohm:g} ohm", text(sized, edit)))
    for factor in LOAD_FACTORS:
        found.append(("R_L2", f"{factor:g} x", text(replace(sized, R_L2=sized.R_L2 * factor))))
    return found


# DECKS

def corners():
    """{name: (mos, hbt, res, cap, vdd, temp)} of the sign-off corners."""
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise StudyError(f"{LIMITS}: no corner {', '.join(missing)}")
    return {name: (table[name]["process"], table[name].get("hbt", "typ"), table[name].get("res", "typ"),
                   table[name].get("cap", "typ"), table[name]["vdd"], table[name]["temp"]) for name in CORNERS}


def conditions(bench):
    """The bench's parameters at sign-off, from its first row in the limits."""
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["figure"].startswith(f"{bench}."):
            return spec.get("at", {})
    raise StudyError(f"{LIMITS}: no row measures the {bench} bench")


def header(models, corner, options, at, sample=None):
    """The model and condition lines that signoff writes before a bench; with a sample, its mismatch draw."""
    mos, hbt, res, cap, vdd, temp = corner
    drawn = "" if sample is None else "_mismatch"
    sections = {"MOSlv": f"mos_{mos}{drawn}", "MOShv": f"mos_{mos}{drawn}", "RES": f"res_{res}{drawn}",
                "CAP": f"cap_{cap}{drawn}", "HBT": f"hbt_{hbt}{drawn}",
                "DIO": f"dio_{mos if mos in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={1 if sample is None else sample} {options}"]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in at.items()]
    return "\n".join(lines + [".include cells.spice"]) + "\n"


# RUNS

def kit():
    """The kit's models folder and the .spiceinit lines that load its osdi models, as signoff writes them."""
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set")
    found = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    osdi = sorted((found / "osdi").glob("*.osdi"))
    if not (found / "models").is_dir() or not osdi:
        raise StudyError(f"no kit models or osdi files under {found}")
    init = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {path}" for path in osdi), f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"
    return found / "models", init


def simulate(folder, deck, cells, init):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                             timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice hung for {HANG_GUARD} s") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {run.returncode}; see run.log")
    errors = [line.strip() for line in (run.stdout + run.stderr).split("\n") if ERROR.search(line)]
    if errors:
        raise StudyError(f"{folder}: ngspice says {errors[0]!r}; see run.log")
    return dict(VALUE.findall(run.stdout))


def figures(found, names, folder):
    missing = [name for name in names if not re.fullmatch(r"[-+\d.eE]+", found.get(name, ""))]
    if missing:
        raise StudyError(f"{folder}: the bench printed no value for {', '.join(missing)}; see run.log")
    return {name: float(found[name]) for name in names}


def run_folder(work, prefix):
    """The given folder for the run folders, which must be new or empty, else a new temporary one."""
    work = work or Path(tempfile.mkdtemp(prefix=prefix))
    if work.exists() and any(work.iterdir()):
        raise StudyError(f"{work} is not empty; give a new folder for the runs")
    return work


def run_arguments(parser):
    """The --work and --jobs options of a script that runs ngspice in its own run folders."""
    parser.add_argument("--work", type=Path, help="new or empty folder for the run folders (a temporary one by "
                                                  "default)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"ngspice runs at once, 1 to {WORKERS}")


def parse_runs(parser, argv):
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= WORKERS:
        parser.error(f"--jobs must be 1 to {WORKERS}")
    return options


def run_all(job, jobs, workers):
    """{item: job(item)} for every item, workers at once; the first StudyError cancels what has not started."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job, item) for item in jobs]
        try:
            return {item: future.result() for item, future in zip(jobs, futures)}
        except StudyError:
            pool.shutdown(cancel_futures=True)
            raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep one balance lever at a time on the sized LNA and run the "
                                                 "ac and noise benches at tt, slow_hot and fast_cold.")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing record")
    run_arguments(parser)
    options = parse_runs(parser, argv)
    started = time.monotonic()

    try:
        models, init = kit()
        spice_options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")

        # decks
        sized = cell.read(options.sizing)
        table = points(sized)
        benches = {bench: (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1] for bench in BENCHES}
        found_corners = corners()
        at = {bench: conditions(bench) for bench in BENCHES}

        # runs, one for each distinct netlist, bench and corner
        work = run_folder(options.work, "balance_study_")
        distinct = {}
        for index, (lever, value, text) in enumerate(table):
            distinct.setdefault(text, f"{index + 1:02d}_" + re.sub(r"\W+", "_", f"{lever} {value}").strip("_").lower())
        jobs = [(text, bench, corner) for text in distinct for bench in BENCHES for corner in CORNERS]

        def job(item):
            text, bench, corner = item
            folder = work / distinct[text] / f"{bench}_{corner}"
            deck = (f"* {bench} at {corner}\n" + header(models, found_corners[corner], spice_options, at[bench])
                    + benches[bench])
            return figures(simulate(folder, deck, text, init), BENCHES[bench], folder)

        results = run_all(job, jobs, options.jobs)
    except (StudyError, cell.DesignError, OSError) as error:
        print(f"balance_study: {error}", file=sys.stderr)
        return 1

    # table
    print(f"sizing {options.sizing}: {sized.summary}")
    print(f"schematic netlist from cauldron_lna.netlist.lna, benches ac and noise, corner headers as signoff "
          f"writes them, runs in {work}")
    print("Each value is applied alone to the sized design. M3 units changes m3_units only, with I_3 and every other "
          "value as sized: the lever alone, not a re-sized design.")
    print("Rows with the same netlist share one run.")
    print()
    columns = ("lever", "value", "ph tt", "ph sh", "gain tt", "gain sh", "gain fc",
               "imb tt", "imb sh", "imb fc", "NF sh")
    print(f"{columns[0]:<14}{columns[1]:<12}" + "".join(f"{name:>9}" for name in columns[2:]))
    print(f"{'':<26}" + "".join(f"{unit:>9}" for unit in ("deg", "deg", "dB", "dB", "dB", "dB", "dB", "dB", "dB")))
    for lever, value, text in table:
        ac = {corner: results[(text, "ac", corner)] for corner in CORNERS}
        row = [ac["tt"]["phase_error_max_deg"], ac["slow_hot"]["phase_error_max_deg"],
               *(ac[corner]["gain_min_db"] for corner in CORNERS),
               *(ac[corner]["imbalance_max_db"] for corner in CORNERS),
               results[(text, "noise", "slow_hot")]["nf_max_db"]]
        print(f"{lever:<14}{value:<12}" + "".join(f"{number:>9.2f}" for number in row[:5])
              + "".join(f"{number:>9.3f}" for number in row[5:8]) + f"{row[8]:>9.2f}")
    print()
    print("ph: worst phase error from 180 deg, gain: least differential gain, imb: worst |dB(outp) - dB(outn)|, "
          "NF: worst noise figure, each over 0.3 to 2.4 GHz; tt, sh slow_hot, fc fast_cold")
    print(f"{len(jobs)} ngspice runs, {options.jobs} at once, in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
