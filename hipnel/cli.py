import argparse
import sys
import tempfile
from pathlib import Path

from . import ROOT, bootstrap, crossings, design, kit, ngspice, refine, sizing, spice, standby, values, wiring


def netlist(arguments):
    for path, text in spice.views(arguments.table).items():
        spice.write(ROOT / path, text)
        print(path)


def size(arguments):
    path = sizing.write_table()
    print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def refined(arguments):
    corners = arguments.corners.split(",") if arguments.corners else None
    outcome = refine.refine(start_table=arguments.start, output=arguments.table, budget=arguments.budget,
                            corner_names=corners)
    print(f"{len(outcome.candidates)} candidate points and {outcome.runs} transients, then the end check "
          f"`{' '.join(outcome.end.command)}`, in {outcome.seconds:.0f} s; "
          f"candidate {outcome.chosen.number} chosen, {outcome.chosen.objective:.3f} pJ at tt")
    print(spice.shown(arguments.table))
    print(spice.shown(refine.REPORT))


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


def wired(arguments):
    path = Path(arguments.extracted)
    try:
        text = path.read_text()
    except OSError as error:
        raise wiring.WiringError(f"{path}: {error.strerror}") from None
    spice.write(wiring.WIRING, wiring.text(wiring.read(text), spice.shown(path)))
    print(spice.shown(wiring.WIRING))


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
    improved = command("refine", "the sizes refined over ngspice runs, into the device table")
    improved.add_argument("--start", default=design.FIRST_CUT, help="device table to start from")
    improved.add_argument("--budget", type=int, default=refine.BUDGET, help="candidate points, at most")
    improved.add_argument("--corners", help="corners to run, separated by commas (default: every corner)")
    improved.set_defaults(run=refined)
    built = command("netlist", "schematics and benches from the device table, under build/")
    built.set_defaults(run=netlist)
    command("layout", "Magic layouts from the floorplans and the device table").set_defaults(run=layout)
    extracted = command("wiring", "the extracted shifter's wiring, into design/wiring.toml")
    extracted.add_argument("--extracted", default=wiring.EXTRACTED, help="netlist written by signoff extract")
    extracted.set_defaults(run=wired)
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
