import argparse
import sys
import tempfile
from pathlib import Path

from . import ROOT, bootstrap, crossings, design, kit, ngspice, refine, rounds, sizing, spice, standby, values


def netlist(arguments):
    for path, text in spice.views(arguments.table).items():
        spice.write(ROOT / path, text)
        print(path)


def size(arguments):
    path = sizing.write_table()
    print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def refined(arguments):
    if Path(arguments.table).resolve() != design.TABLE.resolve():
        raise rounds.RoundError(f"the rounds start from the built views of {spice.shown(design.TABLE)}, not "
                                f"{arguments.table}")
    outcome = rounds.run(arguments.rounds, arguments.budget, arguments.jobs)
    print(f"{len(outcome.rounds)} round(s) in {outcome.seconds:.0f} s; the rows after extraction "
          f"{'hold' if outcome.held else 'do not all hold'} with the design margins; round "
          f"{outcome.chosen.number}'s table written")
    print(spice.shown(design.TABLE))
    print(spice.shown(rounds.REPORT))


def report(arguments):
    text = sizing.report(kit.corners(), arguments.table)
    if arguments.output:
        spice.write(arguments.output, text)
    print(text, end="")


def hold(arguments):
    with tempfile.TemporaryDirectory(prefix="hipnel-hold-") as scratch:
        text = standby.hold_report(kit.corners(), spice.schematics(arguments.table), scratch)
    if arguments.output:
        spice.write(arguments.output, text)
    print(text, end="")


def crossings_config(arguments):
    print(spice.shown(spice.write(arguments.output, crossings.config_text())))


def crossings_told(judged, output, seconds=None):
    failing = crossings.worst_first([verdict for verdict in judged if verdict.fails])
    print(f"{len(judged)} crossings{f' in {seconds:.0f} s' if seconds is not None else ''}, {len(failing)} failing"
          + (f": {', '.join(verdict.crossing.name for verdict in failing)}" if failing else ""))
    print(spice.shown(output))


def crossings_sweep(arguments):
    judged, seconds = crossings.run(arguments.jobs, output=arguments.output)
    crossings_told(judged, arguments.output, seconds)


def crossings_document(arguments):
    crossings_told(crossings.written(arguments.output), arguments.output)


def layout(arguments):
    from . import layout as drawing
    drawing.build_all(table=arguments.table)


def main(argv=None):
    shown = spice.shown(design.TABLE)
    parser = argparse.ArgumentParser(prog="hipnel")
    parser.add_argument("--table", default=design.TABLE, help=f"device table (default {shown}), given before or after "
                                                                "the command")
    # The same option after the command, where it is left unset unless given, so that one before the command stands
    after = argparse.ArgumentParser(add_help=False)
    after.add_argument("--table", default=argparse.SUPPRESS, help=f"device table (default {shown})")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, text):
        return commands.add_parser(name, help=text, parents=[after])

    command("size", "first-cut sizes into design/first_cut.toml").set_defaults(run=size)
    improved = command("refine", "the sizes refined in rounds from the device table's built views, into the table")
    improved.add_argument("--rounds", type=int, default=rounds.ROUNDS, help=f"rounds, at most (1 to {rounds.ROUNDS})")
    improved.add_argument("--budget", type=int, default=refine.BUDGET, help="candidate points of each round, at most")
    improved.add_argument("-j", "--jobs", type=int, default=values.cores(),
                          help="cores for signoff (default: all but one)")
    improved.set_defaults(run=refined)
    built = command("netlist", "schematics and benches from the device table, under build/")
    built.set_defaults(run=netlist)
    command("layout", "Magic layouts from the floorplans and the device table").set_defaults(run=layout)
    told = command("report", "equation (1) at every corner, with what was read from the kit")
    told.add_argument("--output")
    told.set_defaults(run=report)
    held = command("hold", "largest hold resistance of the stopped pump at every corner")
    held.add_argument("--output")
    held.set_defaults(run=hold)
    crossed = command("crossings", "the corner crossings of the extracted shifter").add_subparsers(dest="action",
                                                                                                   required=True)
    configured = crossed.add_parser("config", help="the configuration with the crossings as corners")
    configured.add_argument("--output", default=crossings.CONFIG)
    configured.set_defaults(run=crossings_config)
    swept = crossed.add_parser("sweep", help="signoff sim at every crossing, then the document from what it leaves")
    swept.add_argument("-j", "--jobs", type=int, default=values.cores(),
                       help="cores for signoff sim (default: all but one)")
    swept.add_argument("--output", default=crossings.DOCUMENT)
    swept.set_defaults(run=crossings_sweep)
    documented = crossed.add_parser("document", help="the document again from the last sweep, as its record names it")
    documented.add_argument("--output", default=crossings.DOCUMENT)
    documented.set_defaults(run=crossings_document)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, kit.KitError, bootstrap.BootstrapError, sizing.SizingError, ngspice.SimulationError,
            refine.RefineError, crossings.CrossingError, ValueError) as error:
        print(f"hipnel {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
