#!/usr/bin/env python3
import argparse
import json
import math
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Use the package of this tree, as the tests do, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

from balance_study import (CONFIG, CORNERS, StudyError, corners, figures, header, kit, run_all,  # noqa: E402
                            run_folder, simulate)
from cauldron_lna import arrays, cell, netlist, predict, sizing  # noqa: E402

DESIGN = ROOT / "designs" / "lna.toml"
ARRAYS = ROOT / "designs" / "arrays.toml"
WORKERS = 3
WORKERS_MOST = 4

# BENCHES
PRINTS = {"iip3": ("iip3_dbm",), "op": ("idd_ma",), "ac": ("gain_min_db", "imbalance_max_db", "phase_error_max_deg"),
          "noise": ("nf_max_db",), "sp": ("s11_max_db",)}
BENCH_BAND = ("0.3g", "2.4g")
SWEEPS = {"ac": "ac lin 22 {low} {high}", "noise": "noise v(outp, outn) vs lin 22 {low} {high}",
          "sp": "sp lin 22 {low} {high}"}
SWEEP = re.compile(r"^\s*(ac|noise|sp)\s", re.M)
LOAD_LINES = ("Cpad in 0 {cpad}", "Cl1 outp 0 {cload}", "Cl2 outn 0 {cload}")
LOAD_PARAMETER = re.compile(r"^\s*\.param\b.*\b(cload|cpad)\s*=", re.M | re.I)
TONE_LINES = ("V1 src1 0 dc 0 sin(0 {tone} 1.00g)", "V2 src src1 dc 0 sin(0 {tone} 1.01g)")
IIP3_SPAN = (0.99e9, 1.02e9)  # Hz, the two tones and their IM3 products

# table columns: bench figure and its predicted figure in sizing.Figures
COLUMNS = (("gain_min_db", "gain_db"), ("s11_max_db", "s11_db"), ("nf_max_db", "nf_db"), ("idd_ma", None),
           ("imbalance_max_db", "imbalance_db"), ("phase_error_max_deg", "phase_deg"), ("iip3_dbm", None))


def gigahertz(hertz):
    return f"{hertz / 1e9:.6g}g"


def femtofarad(farad):
    return f"{farad * 1e15:.6g}f"


def banded(text, bench, band):
    """The bench's text with its sweep moved to the band (low, high in Hz), at the same point count."""
    found = SWEEP.findall(text)
    if bench not in SWEEPS:
        if found:
            raise StudyError(f"the {bench} bench holds a sweep, which has no band to move to")
        return text
    written = SWEEPS[bench].format(low=BENCH_BAND[0], high=BENCH_BAND[1])
    held = [line for line in text.split("\n") if line.strip() == written]
    if len(held) != 1 or len(found) != 1:
        raise StudyError(f"the {bench} bench does not hold exactly one sweep, the line {written!r}")
    return text.replace(held[0], SWEEPS[bench].format(low=gigahertz(band[0]), high=gigahertz(band[1])))


def loaded(text, bench):
    """The bench's text, which must take its loads from the header's cload and cpad."""
    missing = [line for line in LOAD_LINES if text.split("\n").count(line) != 1]
    if missing:
        raise StudyError(f"the {bench} bench does not hold exactly one line {missing[0]!r}")
    if LOAD_PARAMETER.search(text):
        raise StudyError(f"the {bench} bench sets cload or cpad itself")
    return text


def toned(text, band):
    """The iip3 bench's text, whose tones must be the ones named and lie in the band."""
    missing = [line for line in TONE_LINES if text.split("\n").count(line) != 1]
    if missing:
        raise StudyError(f"the iip3 bench does not hold exactly one line {missing[0]!r}")
    if not (band[0] <= IIP3_SPAN[0] and IIP3_SPAN[1] <= band[1]):
        raise StudyError(f"the iip3 bench's tones and products, {IIP3_SPAN[0] / 1e9:g} to {IIP3_SPAN[1] / 1e9:g} GHz, "
                         f"are outside the band; give --no-iip3")
    return text


def measure(folder, deck, cells, init, bench):
    """The bench's printed figures; a garbled or missing value, or one that is not finite, fails."""
    found = simulate(folder, deck, cells, init)
    try:
        values = figures(found, PRINTS[bench], folder)
    except ValueError:
        raise StudyError(f"{folder}: the {bench} bench printed a garbled value; see run.log") from None
    unfinished = [name for name, value in values.items() if not math.isfinite(value)]
    if unfinished:
        raise StudyError(f"{folder}: the {bench} bench printed {', '.join(unfinished)} as not finite; see run.log")
    return values


def same_corners(spice_corners):
    """The sizer's corners must be the benches' corners, else the predicted figures are of other conditions."""
    for name in CORNERS:
        predicted = sizing.CORNERS.get(name)
        if predicted is None:
            raise StudyError(f"the sizer has no corner {name}")
        held = (predicted.mos, predicted.hbt, predicted.res, predicted.cap, predicted.vdd, predicted.temperature)
        if held != tuple(spice_corners[name]):
            raise StudyError(f"corner {name} is {spice_corners[name]} in the limits but {held} in the sizer")


def entry(value, width=8):
    return f"{'-':>{width}}" if value is None else f"{value:>{width}.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size a design targets file, netlist it and run the op, ac, noise, "
                                                 "sp and iip3 benches on its schematic at tt, slow_hot and "
                                                 "fast_cold, on the design's band and loads.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="design targets (TOML)")
    parser.add_argument("--work", type=Path, help="new or empty folder for the sizing, netlists and runs (a "
                                                  "temporary one by default)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once, 1 to {WORKERS_MOST}")
    parser.add_argument("--no-iip3", action="store_true", help="leave out the iip3 bench, about a minute a corner")
    options = parser.parse_args(argv)
    if not 1 <= options.workers <= WORKERS_MOST:
        parser.error(f"--workers must be 1 to {WORKERS_MOST}")
    started = time.monotonic()

    try:
        # inputs
        work = run_folder(options.work, "design_case_")
        targets = sizing.load_targets(options.design)
        loads = {"cload": femtofarad(targets.output_load), "cpad": femtofarad(targets.input_load)}
        names = [bench for bench in PRINTS if not (options.no_iip3 and bench == "iip3")]
        benches = {}
        for bench in names:
            text = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
            text = loaded(banded(text, bench, targets.band), bench)
            benches[bench] = toned(text, targets.band) if bench == "iip3" else text
        spice_corners = corners()
        same_corners(spice_corners)
        spice_options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
        layout_arrays = arrays.load(ARRAYS)

        # kit
        if not shutil.which("ngspice"):
            raise StudyError("ngspice is not on PATH")
        models, init = kit()

        # sizing record
        sized, trail = sizing.size(targets, progress=lambda line: print(line, file=sys.stderr, flush=True))
        goals = sizing.goal_figures(sized, targets)
        schematic_goals = sizing.goal_figures(sized, targets, wiring=False)
        record = cell.write(sized, work / "sizing.json", {
            "design": str(options.design), "search": trail,
            "goals": {name: found._asdict() for name, found in goals.items()}})
        sized = cell.read(record)
        sized_at = time.monotonic()

        # netlists, as cauldron-lna netlist --sizing writes them
        spice = work / "spice"
        for array in layout_arrays:
            netlist.write(array, spice, ARRAYS)
        cells = netlist.write_lna(cell.arrays(sized), sized.summary, spice, record).read_text()
        iip3_predicted = {name: predict.iip3_dbm(sized, corner=sizing.CORNERS[name]) for name in CORNERS}

        # runs, the longest first
        jobs = [(bench, corner) for bench in names for corner in CORNERS]

        def job(item):
            bench, corner = item
            folder = work / "runs" / f"{bench}_{corner}"
            deck = (f"* {bench} at {corner}, band {gigahertz(targets.band[0])} to {gigahertz(targets.band[1])}, "
                    f"cload {loads['cload']}, cpad {loads['cpad']}\n"
                    + header(models, spice_corners[corner], spice_options, loads) + benches[bench])
            return measure(folder, deck, cells, init, bench)

        results = run_all(job, jobs, options.workers)
    except (StudyError, cell.DesignError, arrays.DescriptionError, OSError) as error:
        print(f"design_case: {error}", file=sys.stderr)
        return 1
    finished = time.monotonic()

    # table
    rows = {}
    for corner in CORNERS:
        bench_row, schematic_row, predicted_row = {}, {}, {}
        for printed, predicted in COLUMNS:
            bench = next(name for name, prints in PRINTS.items() if printed in prints)
            bench_row[printed] = results[(bench, corner)][printed] if bench in names else None
            schematic_row[printed] = getattr(schematic_goals[corner], predicted) if predicted else None
            predicted_row[printed] = getattr(goals[corner], predicted) if predicted else None
        predicted_row["iip3_dbm"] = iip3_predicted[corner]
        rows[corner] = {"bench": bench_row, "predicted_schematic": schematic_row, "predicted": predicted_row}
    crossings = {name: goals[name].gain_db for name in sizing.GAIN_CROSSINGS}
    reflections = {name: goals[name].s11_db for name in sizing.REFLECTION_CROSSINGS}

    print(f"design {options.design}: band {targets.band[0] / 1e9:g} to {targets.band[1] / 1e9:g} GHz, cload "
          f"{loads['cload']}, cpad {loads['cpad']}")
    print(f"sizing {record}: {sized.summary}")
    print(f"  Q1 {sized.q1_units} units, M3 {sized.m3_units} units, R_L1 {sized.R_L1:.1f} ohm, R_L2 {sized.R_L2:.1f} "
          f"ohm, Q2 source {sized.q2_source_units} units, trim {sized.C_trim * 1e15:.0f} fF, supply "
          f"{sized.supply_current:.3f} mA at the design currents")
    print(f"schematic netlist {spice / 'lna.spice'}, corner headers as signoff writes them with .option "
          f"{spice_options}, runs in {work / 'runs'}")
    print()
    width = 27
    print(f"{'corner':<11}" + "".join(f"{printed:<{width}}" for printed, _ in COLUMNS))
    print(f"{'':<11}" + "".join(f"{'bench':>8}{'sch':>8}{'wired':>8}{'':<{width - 24}}" for _ in COLUMNS))
    for corner, row in rows.items():
        print(f"{corner:<11}" + "".join(entry(row["bench"][printed]) + entry(row["predicted_schematic"][printed])
                                        + entry(row["predicted"][printed]) + " " * (width - 24)
                                        for printed, _ in COLUMNS))
    print()
    print("gain crossings, predicted only: " + ", ".join(f"{name} {value:.2f} dB" for name, value in crossings.items()))
    print("S11 crossing, predicted only: " + ", ".join(f"{name} {value:.2f} dB" for name, value in reflections.items()))
    print(f"gain: least differential gain, s11: worst input reflection, nf: worst noise figure, imbalance: worst "
          f"|dB(outp) - dB(outn)|, phase error: worst departure from 180 deg, each over {targets.band[0] / 1e9:g} to "
          f"{targets.band[1] / 1e9:g} GHz in 22 points; idd from vdd with iref; iip3 from two tones at 1.00 and "
          f"1.01 GHz, its prediction from Q1's cubic term alone")
    print("bench: the schematic netlist, without wiring; sch: the prediction of the same schematic; wired: "
          "sizing.goal_figures, with the layout's wiring capacitance that the design file carries, which the "
          "sizer's goals are held to")
    print(f"sizing {sized_at - started:.0f} s, {len(jobs)} ngspice runs, {options.workers} at once, "
          f"{finished - sized_at:.0f} s")

    table = work / "table.json"
    table.write_text(json.dumps({
        "design": str(options.design), "band": list(targets.band), "loads": loads, "sizing": str(record),
        "netlist": str(spice / "lna.spice"), "summary": sized.summary,
        "values": {"q1_units": sized.q1_units, "m3_units": sized.m3_units, "R_L1": sized.R_L1, "R_L2": sized.R_L2,
                   "q2_source_units": sized.q2_source_units, "C_trim": sized.C_trim,
                   "supply_current_ma": sized.supply_current},
        "corners": rows, "gain_crossings_predicted": crossings, "s11_crossings_predicted": reflections,
        "seconds": {"sizing": sized_at - started, "runs": finished - sized_at}}, indent=2) + "\n")
    print(f"table {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
