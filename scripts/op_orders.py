#!/usr/bin/env python3
import argparse
import random
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Use the package of this tree, as the tests do, even where the venv's editable install names another copy.
sys.path.insert(0, str(ROOT / "src"))

from balance_study import (CONFIG, LIMITS, StudyError, conditions, corners, figures, header, kit,  # noqa: E402
                           parse_runs, run_all, run_arguments, run_folder, simulate)

NETLIST = ROOT / "build" / "extracted" / "lna.spice"
BENCH = ROOT / "benches" / "op.sp"
SHUFFLES = 3  # orders besides the netlist's own, drawn with the seeds 1, 2, 3 and on
ITERATIONS = 1000  # the most iterations in all that a run may take to its operating point
NEWTON = 100  # itl1, Newton iterations from ngspice's starting point before gmin stepping
SOURCE_STEPS = 20  # itl6, the steps of source stepping, the last way left
# Above this temperature ngspice's Newton iteration cannot start even one diode-connected npn13G2 with its
# self-heating (it fails at 65 C and converges at 60 C), so only cooler runs are held to Newton alone.
NEWTON_TEMPERATURE = 60.0  # C
SUBCKT = ".subckt lna in outp outn iref vdd vss"

# Newton iteration, then gmin stepping, then source stepping, as ngspice tries them, but not the transient
# operating point that ngspice tries last, whose time no iteration count bounds.
NO_TRANSIENT = "optran 1 1 1 0 0 0"
COUNT = re.compile(r"^Total iterations = (\d+)\s*$", re.M)
# how the run reached its operating point, from ngspice's notes: Newton iteration alone unless it says more
PATHS = (("source stepping", re.compile(r"^Note: Starting source stepping", re.M)),
         ("gmin stepping", re.compile(r"^Note: Starting (dynamic |true )?gmin stepping", re.M)))


def shuffled(text, seed):
    """The netlist with the lna subckt's element lines in the order that the seed draws; None keeps the text."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if line.strip() == SUBCKT]
    if len(starts) != 1:
        raise StudyError(f"the netlist holds {len(starts)} lines '{SUBCKT}', not one")
    start = starts[0]
    ends = [k for k, line in enumerate(lines[start:], start) if line.split()[:1] == [".ends"]]
    if not ends:
        raise StudyError("the lna subckt has no .ends")
    end = ends[0]
    if seed is None:
        return text

    # an element with its continuation lines moves whole
    elements = []
    for line in lines[start + 1:end]:
        if line.startswith("+"):
            if not elements:
                raise StudyError(f"a continuation line opens the lna subckt: {line!r}")
            elements[-1].append(line)
        elif line.strip():
            elements.append([line])
    random.Random(seed).shuffle(elements)
    return "\n".join(lines[:start + 1] + [line for element in elements for line in element] + lines[end:])


def sample_count(limits):
    """The mismatch samples that signoff runs at tt: the most that any row of the limits asks."""
    counts = [spec["samples"] for spec in limits.get("spec", []) if "samples" in spec]
    if not counts:
        raise StudyError(f"{LIMITS}: no row runs mismatch samples")
    if any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in counts):
        raise StudyError(f"{LIMITS}: a row's samples is not a whole number of at least 1: {counts}")
    return max(counts)


def no_transient(bench):
    """The bench with ngspice's transient operating point turned off and the iteration count printed after op."""
    lines = bench.split("\n")
    words = [line.strip() for line in lines]
    if words.count(".control") != 1 or words.count("op") != 1:
        raise StudyError("the op bench needs one .control block holding one op line")
    at_control, at_op = words.index(".control"), words.index("op")
    if at_op < at_control:
        raise StudyError("the op bench needs one .control block holding one op line")
    return "\n".join(lines[:at_control + 1] + [NO_TRANSIENT] + lines[at_control + 1:at_op + 1] + ["rusage totiter"]
                     + lines[at_op + 1:])


def reached(log):
    """(iterations in all, the way ngspice reached the operating point) from the run's log."""
    counts = COUNT.findall(log)
    if len(counts) != 1:
        raise StudyError(f"the run printed {len(counts)} iteration counts, not one")
    path = next((name for name, note in PATHS if note.search(log)), "Newton")
    return int(counts[0]), path


def misses(results, temperatures, limit=ITERATIONS):
    """Each run that found no operating point or took more than the limit of iterations, and each run without
    mismatch at a corner no hotter than NEWTON_TEMPERATURE that needed more than Newton iteration, as text.

    temperatures maps each corner to its temperature in C.
    """
    found = []
    for key, result in results.items():
        _, corner, sample = key
        if isinstance(result, str):
            found.append(f"{label(key)}: {result}")
        elif result[0] > limit:
            found.append(f"{label(key)}: {result[0]} iterations, over {limit}")
        elif sample is None and temperatures[corner] <= NEWTON_TEMPERATURE and result[1] != "Newton":
            found.append(f"{label(key)}: found by {result[1]}, not by Newton iteration alone at "
                         f"{temperatures[corner]:g} C")
    return found


def most(results):
    """(run, iterations) of the run that took the most iterations; None where no run found its operating point."""
    counted = [(result[0], key) for key, result in results.items() if not isinstance(result, str)]
    if not counted:
        return None
    count, key = max(counted, key=lambda item: item[0])
    return key, count


def label(key):
    order, corner, sample = key
    where = corner if sample is None else f"{corner} sample {sample}"
    return f"{where}, {'own order' if order is None else f'order {order}'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the op bench on an LNA netlist at every sign-off corner and "
                                                 "mismatch sample, in the netlist's own order and in shuffled "
                                                 "ones. Each run must find its operating point without ngspice's "
                                                 f"transient fallback, within {ITERATIONS} iterations, and those "
                                                 f"without mismatch at {NEWTON_TEMPERATURE:g} C or less by Newton "
                                                 "iteration alone.")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="netlist holding the lna subckt (default build/extracted/lna.spice)")
    parser.add_argument("--bench", type=Path, default=BENCH, help="op bench deck (default benches/op.sp)")
    parser.add_argument("--shuffles", type=int, default=SHUFFLES,
                        help=f"shuffled orders besides the netlist's own, seeds 1 to N (default {SHUFFLES})")
    run_arguments(parser)
    options = parse_runs(parser, argv)
    if options.shuffles < 0:
        parser.error("--shuffles must be 0 or more")
    started = time.monotonic()

    try:
        # inputs
        for path in (options.netlist, options.bench):
            if not path.is_file():
                raise StudyError(f"{path}: no such file")
        cells = options.netlist.read_text()
        orders = {order: shuffled(cells, order) for order in (None, *range(1, options.shuffles + 1))}
        bench = no_transient(options.bench.read_text().split("\n", 1)[1])
        samples = sample_count(tomllib.loads(LIMITS.read_text()))
        found_corners = corners()
        at = conditions("op")
        spice_options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
        spice_options = f"{spice_options} itl1={NEWTON} itl6={SOURCE_STEPS}".strip()

        # kit
        models, init = kit()

        # runs: every corner without mismatch, then every sample at tt, in each order
        work = run_folder(options.work, "op_orders_")
        points = [(corner, None) for corner in found_corners] + [("tt", k) for k in range(1, samples + 1)]
        jobs = [(order, corner, sample) for order in orders for corner, sample in points]

        def job(item):
            order, corner, sample = item
            folder = work / (f"order_{'own' if order is None else order}_{corner}"
                             + ("" if sample is None else f"_sample_{sample}"))
            deck = (f"* op at {label(item)}\n" + header(models, found_corners[corner], spice_options, at, sample)
                    + bench)
            try:
                figures(simulate(folder, deck, orders[order], init), ("idd_ma",), folder)
                return reached((folder / "run.log").read_text())
            except StudyError as error:
                return f"no operating point ({error})"

        results = run_all(job, jobs, options.jobs)
    except (StudyError, ValueError, OSError) as error:
        print(f"op_orders: {error}", file=sys.stderr)
        return 1

    # TABLE
    print(f"netlist {options.netlist}, bench {options.bench}, runs in {work}")
    print(f"{NO_TRANSIENT} (no transient operating point), .option {spice_options}")
    print("iterations in all, with g where gmin stepping and s where source stepping found the operating point")
    print()
    width = 12
    print(f"{'run':<16}" + "".join(f"{'own' if order is None else f'order {order}':>{width}}" for order in orders))
    marks = {"Newton": "", "gmin stepping": " g", "source stepping": " s"}
    for corner, sample in points:
        entries = []
        for order in orders:
            result = results[(order, corner, sample)]
            entries.append("no op" if isinstance(result, str) else f"{result[0]}{marks[result[1]]}")
        name = corner if sample is None else f"tt sample {sample}"
        print(f"{name:<16}" + "".join(f"{text:>{width}}" for text in entries))
    print()

    found = misses(results, {name: corner[5] for name, corner in found_corners.items()})
    worst = most(results)
    paths = [result[1] for result in results.values() if not isinstance(result, str)]
    if worst:
        print(f"most iterations: {worst[1]} at {label(worst[0])}")
    print(f"Newton iteration alone: {paths.count('Newton')} runs, gmin stepping: {paths.count('gmin stepping')}, "
          f"source stepping: {paths.count('source stepping')}")
    print(f"{len(results) - len(found)} of {len(results)} runs found their operating point within {ITERATIONS} "
          f"iterations, those without mismatch at {NEWTON_TEMPERATURE:g} C or less by Newton iteration alone, in "
          f"{time.monotonic() - started:.0f} s")
    for miss in found:
        print(f"MISS {miss}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
