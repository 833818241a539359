import argparse
import sys

from . import arrays


def _netlist(options):
    from . import cell, netlist

    for array in arrays.load(options.arrays):
        print(netlist.write(array, options.out, options.arrays))
    if options.sizing:
        sized = cell.read(options.sizing)
        print(netlist.write_lna(cell.arrays(sized), sized.summary, options.out, options.sizing))


def _check(options):
    from . import sizing

    targets = sizing.load_targets(options.design)
    loaded = arrays.load(options.arrays)
    print(f"{options.design}: band {targets.band[0] / 1e9:g} to {targets.band[1] / 1e9:g} GHz, {targets.output_load * 1e15:g} fF "
          f"on each output; {options.arrays}: {len(loaded)} arrays")


def _progress(line):
    print(line, file=sys.stderr, flush=True)


def _size(options):
    from . import cell, headroom, predict, sizing

    targets = sizing.load_targets(options.design)
    sized, trail = sizing.size(targets, progress=_progress)
    table = [{"frequency": point.frequency, "outp_db": point.outp_db, "outn_db": point.outn_db,
              "gain_db": point.gain_db, "imbalance_db": point.imbalance_db, "phase_error_deg": point.phase_error_deg,
              "gamma": abs(point.gamma), "nf_db": point.nf_db}
             for point in predict.sweep(sized, predict.table_frequencies(targets.band))]
    worst = headroom.worst(sizing.branches(sized), list(headroom.corners(targets.supply)))
    margins = [{"check": name, "value": check.value, "margin": check.margin, "corner": str(corner)}
               for name, (check, corner) in sorted(worst.items(), key=lambda item: item[1][0].margin)]
    goals = sizing.goal_figures(sized, targets)
    extra = {"design": options.design, "band": list(targets.band), "search": trail, "headroom": margins,
             "predicted_tt": table,
             "goals": {name: {"nf_max_db": found.nf_db, "gain_min_db": found.gain_db,
                              "phase_error_max_deg": found.phase_deg, "imbalance_max_db": found.imbalance_db,
                              "s11_max_db": found.s11_db}
                       for name, found in goals.items()},
             "iip3_dbm_tt_q1_cubic_term_only": predict.iip3_dbm(sized)}
    print(cell.write(sized, options.out, extra))
    print(f"Q1 {sized.q1_units} units at {sized.I_1:.3f} mA, A_VM {sized.local_loop_gain:.2f}, M3 {sized.m3_units} units, "
          f"CG {sized.cg_device}, supply {sized.supply_current:.2f} mA")
    print(f"  {sized.cg_reason}")
    for name, found in goals.items():
        print(f"  {name:9} predicted over the band, with the layout's wiring: NF at most {found.nf_db:.2f} dB, gain at "
              f"least {found.gain_db:.2f} dB, phase error at most {found.phase_deg:.2f} degrees, imbalance at most "
              f"{found.imbalance_db:.2f} dB, S11 at most {found.s11_db:.2f} dB")
    corner, imbalance = sizing.worst_imbalance(goals)
    print(f"  M3 {sized.m3_units} units, trim {sized.C_trim * 1e15:.0f} fF; imbalance {imbalance:.2f} dB at {corner} against "
          f"the goal of {targets.imbalance_goal_db:g} dB ({'met' if imbalance <= targets.imbalance_goal_db else 'missed'}; "
          f"reported, never refused)")
    least_check, least_corner = worst[margins[0]['check']]
    print(f"  least headroom margin {least_check.amount(least_check.margin)} ({least_check.name} at {least_corner})")


def _predict(options):
    import json
    from pathlib import Path

    from . import cell, predict

    sized = cell.read(options.sizing)
    band = json.loads(Path(options.sizing).read_text()).get("band")
    if not (isinstance(band, list) and len(band) == 2
            and all(isinstance(edge, (int, float)) and not isinstance(edge, bool) for edge in band)):
        raise ValueError(f"{options.sizing}: the record holds no band of two edges in Hz; size it again")
    print(f"{'GHz':>5} {'outp dB':>8} {'outn dB':>8} {'gain dB':>8} {'imb dB':>7} {'phase':>6} {'|G|':>6} {'NF dB':>6}")
    for point in predict.sweep(sized, predict.table_frequencies(band)):
        print(f"{point.frequency / 1e9:5.2f} {point.outp_db:8.2f} {point.outn_db:8.2f} {point.gain_db:8.2f} "
              f"{point.imbalance_db:7.2f} {point.phase_error_deg:6.2f} {abs(point.gamma):6.3f} {point.nf_db:6.2f}")
    print(f"IIP3 at 1 GHz from Q1's cubic term alone: {predict.iip3_dbm(sized):.1f} dBm. Every other nonlinearity is "
          f"left out, so this is not held to the iip3 bench, which reads several dB lower (the linearity study is "
          f"not built).")


def _layout(options):
    from . import cell, layout
    from .layout import lna

    for array in arrays.load(options.arrays):
        print(layout.write(array, options.out))
    if options.sizing:
        print(lna.write(cell.arrays(cell.read(options.sizing)), options.out))


def _ratings(options):
    from . import layout
    from .layout import wiring

    lines = [line for array in arrays.load(options.arrays) if array.current
             for line in wiring.summary(array, layout.tile(array)[1])]
    print("Each array net with its stated current and the effective resistance of its wiring. The bar and via")
    print("columns give the tightest bar width (um) and via cut count, each as drawn against needed for the")
    print("current, at the high-end sheet and cut resistance.")
    print(f"{'array':10} {'net':3} {'current':>9} {'wiring':>11}  {'bar drawn for needed':26} via cuts drawn for needed")
    print("\n".join(lines))


def _paper(options):
    import math
    import tomllib

    from . import headroom, paper

    with open(options.facts, "rb") as handle:
        facts = tomllib.load(handle)
    with open(options.values, "rb") as handle:
        values = tomllib.load(handle)
    paper.check_study(values)
    example = facts["worked_example"]
    current, resistance_sum, resistor_noise = headroom.worked_example(
        example["supply"], example["overdrive"], example["drain_source"], example["transconductance"],
        example["source_resistance"])
    print(f"Worked example of Section II-B: {example['supply']:g} V, {example['overdrive']:g} V overdrive, "
          f"{example['drain_source']:g} V drain-source, {example['transconductance'] * 1e3:g} mS")
    print(f"  CG current           {current * 1e3:6.2f} mA   paper {example['current'] * 1e3:g} mA")
    print(f"  R_b + R_L1 at most   {resistance_sum:6.1f} ohm  paper {example['resistance_sum']:g} ohm")
    print(f"  F_res - 1 at least   {resistor_noise:6.3f}      paper {example['resistor_noise']:g}, by (3)")

    optimum = facts["optimum"]
    print(f"Optimum local loop gain at {values['frequency'] / 1e9:g} GHz (Section III-B, Fig. 11), values of {options.values}")
    for label, phase, nodal in (("with the phase terms of (C1) and (C2)", True, False),
                                ("with M3 from the nodal solution", True, True),
                                ("without the phase terms", False, False)):
        gain, factor = paper.optimum_local_loop_gain(values, phase, nodal)
        top = "  the top of the search" if math.isclose(gain, values["search_high"]) else ""
        print(f"  {label:38} A_VM {gain:4.2f}  NF {10 * math.log10(factor):4.2f} dB{top}")
    print(f"  paper: A_VM near {optimum['local_loop_gain']:g}; searched {values['search_low']:g} to {values['search_high']:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cauldron-lna", description="Size, netlist and lay out the CG-CS noise-cancelling LNA.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, out, about in (("netlist", _netlist, "build/spice", "write a SPICE subcircuit of each array"),
                                  ("layout", _layout, "build/gds", "write a GDS layout of each array")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--arrays", default="designs/arrays.toml", help="array description (TOML)")
        command.add_argument("--out", default=out, help="output folder")
        command.add_argument("--sizing", help=f"sizing record (JSON) to {name.replace('list', 'list the')} lna cell from")
        command.set_defaults(run=run)
    command = commands.add_parser("check", help="read the design targets and the array description whole, and say what they hold")
    command.add_argument("--design", default="designs/lna.toml", help="design targets (TOML)")
    command.add_argument("--arrays", default="designs/arrays.toml", help="array description (TOML)")
    command.set_defaults(run=_check)
    command = commands.add_parser("size", help="size the LNA from its design targets")
    command.add_argument("--design", default="designs/lna.toml", help="design targets (TOML)")
    command.add_argument("--out", default="build/lna/sizing.json", help="sizing record (JSON)")
    command.set_defaults(run=_size)
    command = commands.add_parser("predict", help="print the predicted figures of a sizing at tt")
    command.add_argument("--sizing", default="build/lna/sizing.json", help="sizing record (JSON)")
    command.set_defaults(run=_predict)
    command = commands.add_parser("paper", help="recompute the paper's worked example and its optimum local loop gain")
    command.add_argument("--facts", default="tests/fixtures/paper.toml", help="the paper's figures (TOML)")
    command.add_argument("--values", default="tests/cases/paper_0p13um.toml", help="assumed 0.13 um values (TOML)")
    command.set_defaults(run=_paper)
    command = commands.add_parser("ratings", help="print each net's current, wiring resistance and tightest bar and via array")
    command.add_argument("--arrays", default="designs/arrays.toml", help="array description (TOML)")
    command.set_defaults(run=_ratings)
    options = parser.parse_args(argv)
    try:
        options.run(options)
    except (arrays.DescriptionError, ValueError, RuntimeError, OSError) as error:
        print(f"cauldron-lna: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"cauldron-lna: missing entry {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
