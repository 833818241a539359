import argparse
import sys

from . import arrays


def _netlist(options):
    from . import netlist

    for array in arrays.load(options.arrays):
        print(netlist.write(array, options.out, options.arrays))


def _layout(options):
    from . import layout

    for array in arrays.load(options.arrays):
        print(layout.write(array, options.out))


def _ratings(options):
    from . import layout
    from .layout import wiring

    print(f"{'array':10} {'net':3} {'current':>9} {'wiring':>11}  tightest bar and via array (high-end sheet and cut resistance)")
    for array in arrays.load(options.arrays):
        if array.current:
            print("\n".join(wiring.summary(array, layout.tile(array)[1])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cauldron-lna", description="Size, netlist and lay out the CG-CS noise-cancelling LNA.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, out, about in (("netlist", _netlist, "build/spice", "write a SPICE subcircuit of each array"),
                                  ("layout", _layout, "build/gds", "write a GDS layout of each array")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--arrays", default="designs/arrays.toml", help="array description (TOML)")
        command.add_argument("--out", default=out, help="output folder")
        command.set_defaults(run=run)
    command = commands.add_parser("ratings", help="print each net's current, wiring resistance and tightest bar and via array")
    command.add_argument("--arrays", default="designs/arrays.toml", help="array description (TOML)")
    command.set_defaults(run=_ratings)
    options = parser.parse_args(argv)
    try:
        options.run(options)
    except (arrays.DescriptionError, ValueError, RuntimeError) as error:
        print(f"cauldron-lna: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
