import argparse
import sys
import tempfile

from . import ROOT, bootstrap, design, kit, ngspice, sizing, spice, standby


def netlist(arguments):
    for path, text in spice.views(arguments.table).items():
        spice.write(ROOT / path, text)
        print(path)


def size(arguments):
    path = sizing.write_table(arguments.table)
    print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def report(arguments):
    text = sizing.report(kit.corners(), arguments.table)
    if arguments.output:
        spice.write(arguments.output, text)
    print(text, end="")


def hold(arguments):
    with tempfile.TemporaryDirectory(prefix="hipnel-hold-") as scratch:
        text = standby.hold_report(kit.corners(), spice.schematics(), scratch)
    if arguments.output:
        spice.write(arguments.output, text)
    print(text, end="")


def layout(arguments):
    from . import layout as drawing
    drawing.build(table=arguments.table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hipnel")
    parser.add_argument("--table", default=design.TABLE, help="device table")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="first-cut sizes into the device table").set_defaults(run=size)
    commands.add_parser("netlist", help="schematics and benches from the device table").set_defaults(run=netlist)
    commands.add_parser("layout", help="Magic layout from the device table").set_defaults(run=layout)
    told = commands.add_parser("report", help="equation (1) at every corner, with what was read from the kit")
    told.add_argument("--output")
    told.set_defaults(run=report)
    held = commands.add_parser("hold", help="largest hold resistance of the stopped pump at every corner")
    held.add_argument("--output")
    held.set_defaults(run=hold)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, kit.KitError, bootstrap.BootstrapError, sizing.SizingError, ngspice.SimulationError,
            ValueError) as error:
        print(f"hipnel {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
