#!/usr/bin/env python3
import argparse
import hashlib
import math
import sys
import time
import tomllib
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Use the package of this tree, as the tests do, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

from balance_study import (StudyError, figures, header, kit, parse_runs, run_all, run_arguments,  # noqa: E402
                           run_folder, simulate)
from cauldron_lna import cell  # noqa: E402
from cauldron_lna.headroom import Corner, budget  # noqa: E402
from cauldron_lna.sizing import branches  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "lna.spice"
SIZING = ROOT / "build" / "lna" / "sizing.json"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CONFIG = ROOT / "signoff" / "lna.toml"
LOADS = {"cload": "100f", "cpad": "150f"}
NODE_TOLERANCE = 0.020  # V, op bench against the headroom module

# CROSSINGS
CROSSINGS = {
    "slow_cold": Corner("ss", "wcs", "wcs", "wcs", 1.14, -40.0),
    "fast_hot": Corner("ff", "bcs", "bcs", "bcs", 1.14, 85.0),
    "slow_hot_passives_bcs": Corner("ss", "wcs", "bcs", "bcs", 1.14, 85.0),
    "fast_cold_passives_wcs": Corner("ff", "bcs", "wcs", "wcs", 1.26, -40.0),
}

# BENCHES
OP_NODES = ("v_in", "v_outp", "v_outn", "v_m", "v_b1", "v_vb1", "v_b2", "v_vb2", "v_g3", "v_mr", "v_g4", "v_vb4",
            "v_pg", "room_vb1", "room_vb2", "room_g3")
PRINTS = {"op": ("idd_ma", *OP_NODES), "ac": ("v_in", "gain_min_db", "imbalance_max_db", "phase_error_max_deg"),
          "noise": ("v_in", "nf_max_db"), "sp": ("v_in", "s11_max_db")}

# table columns: limit row name and the figure it holds
COLUMNS = (("gain_db", "ac.gain_min_db"), ("s11_db", "sp.s11_max_db"), ("nf_db", "noise.nf_max_db"),
           ("idd_ma", "op.idd_ma"), ("imbalance_db", "ac.imbalance_max_db"),
           ("phase_error_deg", "ac.phase_error_max_deg"))

# Headroom module node against the op bench's print. X is Q2's emitter, which is the input; Q1 replica is the
# collector of Q1's replica (vb1), one base-current drop over R_B1 above Q1's base (b1); Q2 base is b2, M3 gate
# g3 and M4 gate g4.
NODE_PRINTS = {"X": "v_in", "outp": "v_outp", "outn": "v_outn", "M": "v_m", "Q1 base": "v_b1",
               "Q1 replica": "v_vb1", "Q2 base": "v_b2", "M3 gate": "v_g3", "M4 gate": "v_g4"}

# headroom checks that the op bench's voltages also give, from the printed values and vdd
CHECK_VOLTAGES = {
    "M3 V_DS": lambda op, vdd: op["v_outn"] - op["v_m"],
    "M4 V_SD": lambda op, vdd: vdd - op["v_m"],
    "Q1 V_CE": lambda op, vdd: op["v_m"],
    "Q1 V_BE": lambda op, vdd: op["v_b1"],
    "Q2 V_CE": lambda op, vdd: op["v_outp"] - op["v_in"],
    "Q2 V_DS": lambda op, vdd: op["v_outp"] - op["v_in"],
    "Q2 V_BE": lambda op, vdd: op["v_b2"] - op["v_in"],
}


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def limit_rows():
    """{row name: (least, most, stretch)} of the table's columns; a row the file lacks is None."""
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    found = {}
    for name, figure in COLUMNS:
        if name not in rows:
            found[name] = None
            continue
        row = rows[name]
        if row["figure"] != figure:
            raise StudyError(f"{LIMITS}: row {name} measures {row['figure']}, not {figure}")
        if row.get("at", LOADS) != LOADS:
            raise StudyError(f"{LIMITS}: row {name} is held at {row['at']}, not {LOADS}")
        found[name] = (row.get("min", -math.inf), row.get("max", math.inf), row.get("stretch", False))
    return found


def limit_text(least, most, show="{:g}".format):
    if math.isfinite(least) and math.isfinite(most):
        return f"{show(least)} to {show(most)}"
    return f">= {show(least)}" if math.isfinite(least) else f"<= {show(most)}"


def check_text(check, value):
    if check.unit == "kept":
        return f"{value * 100:.1f} %"
    return f"{value:.3f} {check.unit}"


def check_limit(check):
    return limit_text(check.least, check.most, lambda value: check_text(check, value))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the op, ac, noise and sp benches on an LNA netlist at the "
                                                 "four crossings of the ranges and hold the op point to the "
                                                 "headroom module.")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="netlist holding the lna subckt (build/extracted/lna.spice for the extracted one)")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing record")
    run_arguments(parser)
    options = parse_runs(parser, argv)
    started = time.monotonic()

    try:
        # inputs
        if not options.netlist.is_file():
            raise StudyError(f"{options.netlist}: no such netlist")
        cells = options.netlist.read_text()
        if ".subckt lna in outp outn iref vdd vss" not in cells:
            raise StudyError(f"{options.netlist}: no subckt lna with the pins in outp outn iref vdd vss")
        sized = cell.read(options.sizing)
        bench_paths = {bench: ROOT / "benches" / f"{bench}.sp" for bench in PRINTS}
        benches = {bench: path.read_text().split("\n", 1)[1] for bench, path in bench_paths.items()}
        rows = limit_rows()
        spice_options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
        inputs = [options.netlist, options.sizing, LIMITS, CONFIG, *bench_paths.values()]
        digests = {path: digest(path) for path in inputs}

        # kit
        models, init = kit()

        # headroom module
        design = branches(sized)
        module = {name: budget(design, corner) for name, corner in CROSSINGS.items()}

        # runs, one a bench and crossing
        work = run_folder(options.work, "crossings_")
        jobs = [(crossing, bench) for crossing in CROSSINGS for bench in PRINTS]

        def job(item):
            crossing, bench = item
            corner = CROSSINGS[crossing]
            folder = work / f"{crossing}_{bench}"
            deck = (f"* {bench} at {crossing}: {corner}\n"
                    + header(models, (corner.mos, corner.hbt, corner.res, corner.cap, corner.vdd,
                                              corner.temperature), spice_options, LOADS)
                    + benches[bench])
            return figures(simulate(folder, deck, cells, init), PRINTS[bench], folder)

        results = run_all(job, jobs, options.jobs)
    except (StudyError, cell.DesignError, ValueError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    misses = []

    # FIGURES
    print(f"netlist {options.netlist} (sha256 {digests[options.netlist][:12]}), sizing {options.sizing}")
    print(f"benches op, ac, noise and sp with cload {LOADS['cload']} and cpad {LOADS['cpad']}, corner headers as "
          f"signoff writes them with .option {spice_options}, runs in {work}")
    print()
    width = 24
    print(f"{'crossing':<{width}}" + "".join(f"{figure.split('.')[1]:<{width}}" for _, figure in COLUMNS))
    limits = []
    for name, _ in COLUMNS:
        row = rows[name]
        limits.append(f"no row {name}" if row is None else limit_text(*row[:2]) + (" (stretch)" if row[2] else ""))
    print(f"{'limit':<{width}}" + "".join(f"{text:<{width}}" for text in limits))
    for crossing in CROSSINGS:
        entries = []
        for name, figure in COLUMNS:
            bench, printed = figure.split(".")
            value = results[(crossing, bench)][printed]
            row = rows[name]
            if row is None:
                mark = "no limit"
            elif row[0] <= value <= row[1]:
                mark = "met"
            else:
                mark = "missed"
                misses.append(f"{crossing}: {printed} {value:.3f} against {limit_text(*row[:2])}"
                              + (" (stretch)" if row[2] else ""))
            entries.append(f"{value:.3f} {mark}")
        print(f"{crossing:<{width}}" + "".join(f"{text:<{width}}" for text in entries))
    print()
    for crossing, corner in CROSSINGS.items():
        print(f"{crossing}: {corner}")

    # HEADROOM
    for crossing, corner in CROSSINGS.items():
        op = results[(crossing, "op")]
        nodes, checks = module[crossing]
        print()
        print(f"HEADROOM AT {crossing} ({corner})")
        print(f"{'node':<14}{'op print':<10}{'ngspice V':>11}{'module V':>11}{'difference':>13}")
        for node, module_volts in nodes.items():
            printed = NODE_PRINTS.get(node)
            if printed is None:
                print(f"{node:<14}{'none':<10}{'':>11}{module_volts:>11.4f}")
                misses.append(f"{crossing}: the op bench prints no node for the module's {node}")
                continue
            difference = op[printed] - module_volts
            mark = "met" if abs(difference) <= NODE_TOLERANCE else "missed"
            print(f"{node:<14}{printed:<10}{op[printed]:>11.4f}{module_volts:>11.4f}"
                  f"{difference * 1e3:>+10.1f} mV {mark}")
            if mark == "missed":
                misses.append(f"{crossing}: {node} ({printed}) {op[printed]:.4f} V in ngspice, {module_volts:.4f} V "
                              f"in the module, {difference * 1e3:+.1f} mV")
        others = [name for name in OP_NODES if name not in NODE_PRINTS.values()]
        print("op only: " + ", ".join(f"{name} {op[name]:.4f}" for name in others))
        spread = max(abs(results[(crossing, bench)]["v_in"] - op["v_in"]) for bench in ("ac", "noise", "sp"))
        print(f"v_in of ac, noise and sp against op: {spread * 1e3:.2f} mV at most")

        print(f"{'check':<20}{'limit':<21}{'module':<18}{'ngspice'}")
        for check in checks:
            module_text = f"{check_text(check, check.value)} {'held' if check.holds else 'missed'}"
            if not check.holds:
                misses.append(f"{crossing}: module check {check.name} {check_text(check, check.value)} against "
                              f"{check_limit(check)}")
            spice_text = "-"
            if check.name in CHECK_VOLTAGES:
                spice = replace(check, value=CHECK_VOLTAGES[check.name](op, corner.vdd))
                spice_text = f"{check_text(spice, spice.value)} {'held' if spice.holds else 'missed'}"
                if not spice.holds:
                    misses.append(f"{crossing}: ngspice {check.name} {check_text(spice, spice.value)} against "
                                  f"{check_limit(check)}")
            print(f"{check.name:<20}{check_limit(check):<21}{module_text:<18}{spice_text}")

    # MISSES
    print()
    print(f"MISSES ({len(misses)})")
    for line in misses:
        print(line)
    changed = [str(path) for path in digests if not path.is_file() or digest(path) != digests[path]]
    if changed:
        print(f"changed during the run: {', '.join(changed)}; the runs used the text read at the start")
    print()
    print("gain: least differential gain, s11: worst input reflection, nf: worst noise figure, imbalance: worst "
          "|dB(outp) - dB(outn)|, phase error: worst departure from 180 deg, each over 0.3 to 2.4 GHz; idd from vdd "
          "with iref. Node differences are ngspice less the module; ngspice's checks use the module's limits.")
    print(f"{len(jobs)} ngspice runs, {options.jobs} at once, in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
