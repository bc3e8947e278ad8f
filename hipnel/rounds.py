"""The refinement in rounds (architecture, section "Sizing"; design review, E2, E5 and E8): each round sweeps the
corner crossings on the latest extraction, runs the loop (hipnel.refine) at the corners of the specification and at
the worst crossing at 1.3 V on that extraction, draws the chosen sizes, extracts them, and checks them after
extraction with `signoff sim`, until the rows after extraction hold with the design margins, at most three rounds.
Every round works in its own folder; only a chosen table is written over the device table."""

import dataclasses
import math
import re
import time
from pathlib import Path

from . import ROOT, crossings, design, kit, ngspice, refine, spice
from . import values as values_file

ROUNDS = 3
FOLDER = ROOT / "build" / "refine"
REPORT = ROOT / "design" / "refinement_report.txt"
CONFIG = ROOT / "signoff" / "hipnel.toml"
# The benches of the check after extraction, and the rows that the report prints from what they leave
END_BENCHES = ("levels", "standby", "static", "stress", "bootstrap", "transient", "powerup")
END_ROWS = {
    "levels": ("out_vnn_level", "out_gnd_level"),
    "standby": ("standby_in_low", "standby_in_high", "restart_in_low", "restart_in_high"),
    "static": ("static_out_vnn", "static_out_gnd"),
    "stress": ("stress_1v8", "stress_5v0", "junction_forward"),
    "bootstrap": ("boot_prediction", "boot_low"),
    "transient": ("delay_to_vnn", "delay_to_gnd", "delay_agreement", "energy_cycle"),
    "powerup": ("powerup_n1",),
}
LOW_VDD_ROW = refine.LOW_VDD_ROW
SAMPLE = re.compile(r"^(\S+) vdd=(\S+) sample (\d+)$")
# The loop's figure beside the extraction's: (loop figure, the row of the check that gives it or None for the 1.3 V
# edges' own run, what signoff sim gives, the places: the specification's corners, the low supply row's, the crossing)
BESIDE = (
    ("delay_to_vnn_ns", "delay_to_vnn", "row delay_to_vnn", "spec"),
    ("delay_to_gnd_ns", "delay_to_gnd", "row delay_to_gnd", "spec"),
    ("energy_pj", "energy_cycle", "row energy_cycle", "spec"),
    ("boot_low_v", "boot_low", "row boot_low", "spec"),
    ("ivnn_out_vnn_na", "static_out_vnn", "row static_out_vnn", "spec"),
    ("ivnn_out_gnd_na", "static_out_gnd", "row static_out_gnd", "spec"),
    ("powerup_n1_v", "powerup_n1", "row powerup_n1", "spec"),
    ("forward_bias_v", "junction_forward", "row junction_forward (the stress bench, leaked levels and power-up)",
     "spec"),
    ("low_vdd_delay_ns", None, "slower edge at 1.3 V, no mismatch", "low"),
    ("slower_ns", None, "slower edge at 1.3 V, no mismatch", "crossing"),
)


class RoundError(refine.RefineError):
    pass


# VIEWS OF A TABLE
@dataclasses.dataclass(frozen=True)
class Views:
    """A device table and what is built from it: schematics and benches, layouts and LEF under `folder` (the
    configuration's `views`), and the cells' extracted netlists under `extracted`."""
    table: Path
    folder: Path
    extracted: Path

    def defines(self):
        return [f"views={spice.shown(self.folder)}", f"table={spice.shown(self.table)}"]


def committed():
    """The views that `make netlists layout` builds from the device table."""
    return Views(design.TABLE, ROOT / "build", ROOT / "build" / "extracted")


def signoff(command, out, what, codes=(0,)):
    """A signoff command run from the project's root, its output kept beside its folder: (exit code, stdout).
    Fails where signoff is missing or exits with a code outside those given."""
    try:
        return values_file.checked(command, out, what, codes)
    except values_file.ValuesError as error:
        raise RoundError(str(error)) from None


def extract(views, workers, config=CONFIG):
    """`signoff extract` of both cells' layouts into the views' extracted folder: the command."""
    command = ["signoff", "extract", str(spice.shown(config)), *spice.CELLS, "-j", str(workers),
               "--out", str(spice.shown(views.extracted.parent / "extract")), "--to", str(spice.shown(views.extracted))]
    command += [word for define in views.defines() for word in ("-D", define)]
    signoff(command, views.extracted.parent / "extract", "the extraction")
    missing = [cell for cell in spice.CELLS if not (views.extracted / f"{cell}.spice").is_file()]
    if missing:
        raise RoundError(f"`{' '.join(command)}` left no extracted netlist of {', '.join(missing)}")
    return command


def draw(text, folder):
    """The device table's text, its schematics and benches, and its layouts, in the folder: the Views."""
    from . import layout
    folder = Path(folder)
    table = spice.write(folder / "table.toml", text)
    views = folder / "views"
    for path, view in spice.views(table).items():
        spice.write(views / Path(path).relative_to("build"), view)
    try:
        layout.build_all(table, views)
    except design.DesignError as error:
        raise RoundError(f"the layout of {spice.shown(table)}: {error}") from None
    return Views(table, views, folder / "extracted")


# THE CHECK AFTER EXTRACTION
@dataclasses.dataclass
class Check:
    commands: list          # the signoff sim commands, run from the project's root
    met: bool               # signoff found every row of the benches met
    missed: list            # the lines that signoff printed of each row it did not find met
    values: dict            # row: {where: value}, from the end check's spec/values.csv
    samples: dict           # seed: the sample's figures
    edges: dict             # corner or crossing: slower edge at 1.3 V without mismatch (ns), from its own run


def read_values(path):
    try:
        return values_file.read(path, netlist="layout")
    except values_file.ValuesError as error:
        raise RoundError(str(error)) from None


def read_samples(values, folder, row=LOW_VDD_ROW):
    """The figures that each mismatch sample of the row printed, from its run folder: {seed: figures}."""
    found = {}
    for where in values.get(row, {}):
        match = SAMPLE.match(where)
        if not match:
            continue
        corner, vdd, seed = match.groups()
        log = Path(folder) / "spec" / "transient" / f"{corner}_vdd_{vdd}_sample_{seed}" / "run.log"
        try:
            figures = ngspice.figures(log.read_text())
        except OSError as error:
            raise RoundError(f"{log}: {error.strerror or error}") from None
        missing = [name for name in ("delay_to_vnn_ns", "delay_to_gnd_ns") if name not in figures]
        if missing:
            raise RoundError(f"{log}: no figure {', '.join(missing)}")
        found[int(seed)] = dict(figures, switched=values[row][where])
    return found


def sample_delays(samples):
    """How many samples switched, and the least and the greatest of their slower edges (ns)."""
    slower = [max(figures["delay_to_vnn_ns"], figures["delay_to_gnd_ns"]) for figures in samples.values()]
    if not slower:
        raise RoundError("no mismatch samples")
    return sum(1 for figures in samples.values() if figures["switched"] == 1), min(slower), max(slower)


ROW_LINE = re.compile(r"^row (\S+), (\w[\w ]*?)(?: on the \w+| after extraction)?:")


def unmet(printed, limits=kit.LIMITS):
    """The lines that signoff sim printed of each binding row of the specification that it did not find met; a
    stretch row and a row without a limit gate nothing. A row line that cannot be read fails."""
    binding = {name for name, row in refine.rows(limits).items() if not row.get("stretch")}
    found = []
    for line in printed.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise RoundError(f"cannot read signoff's line {line!r}")
        if match.group(1) in binding and match.group(2) not in ("met", "measured"):
            found.append(line)
    return found


def check(views, folder, crossing, workers, limits=kit.LIMITS):
    """Three `signoff sim` runs after extraction: END_BENCHES at their rows' corners without mismatch, the transient
    bench at the mismatch row's corner with its count of samples, and the transient bench at 1.3 V without mismatch
    at that corner and at the crossing (a name). signoff exits with 1 where a row is missed, which is recorded; a
    value that the report reads and signoff left out fails."""
    folder = Path(folder)
    defines = [word for define in views.defines() for word in ("-D", define)]
    count = int(refine.rows(limits)[LOW_VDD_ROW]["samples"])
    low = list(refine.rows(limits)[LOW_VDD_ROW]["corners"])

    def sim(config, benches, out, what, *options):
        command = ["signoff", "sim", str(spice.shown(config)), *benches, *options, "-j", str(workers),
                   "--out", str(spice.shown(folder / out)), *defines]
        _, stdout = signoff(command, folder / out, what, (0, 1))
        missed = unmet(stdout, limits)
        return command, not missed, missed, read_values(folder / out / "spec" / "values.csv")

    # signoff sim 1.6c given --samples N runs N samples of every row of the benches named (signoff/pending,
    # sim:samples), so the mismatch row runs alone.
    rows = sim(CONFIG, END_BENCHES, "signoff", "the check after extraction", "--samples", "0")
    sampled = sim(CONFIG, ("transient",), "samples", "the mismatch samples after extraction", "--corner",
                  ",".join(low), "--samples", str(count))
    places = [*low, crossing]
    edged = sim(crossings.CONFIG, ("transient",), "low_vdd", "the 1.3 V edges after extraction", "--corner",
                ",".join(places), "--at", f"vdd={refine.LOW_VDD:g}", "--samples", "0")
    values = rows[3]
    spec = [corner.name for corner in kit.corners(limits)]
    absent = [f"{row} at {corner}" for names in END_ROWS.values() for row in names for corner in spec
              if corner not in values.get(row, {})]
    if absent:
        raise RoundError(f"signoff sim left no value of {', '.join(absent)}")
    samples = read_samples(sampled[3], folder / "samples")
    if len(samples) != count:
        raise RoundError(f"signoff sim left {len(samples)} samples of {LOW_VDD_ROW}, not {count}")
    edges = {}
    for place in places:
        where = f"{place} vdd={refine.LOW_VDD:g}"
        found = [edged[3].get(row, {}).get(where) for row in ("delay_to_vnn", "delay_to_gnd")]
        if None in found:
            raise RoundError(f"signoff sim left no delay at {where} in {folder / 'low_vdd'}")
        edges[place] = max(found)
    met = rows[1] and sampled[1]
    return Check([rows[0], sampled[0], edged[0]], met, rows[2] + sampled[2], values, samples, edges)


# THE DESIGN MARGINS AFTER EXTRACTION
@dataclasses.dataclass(frozen=True)
class Margin:
    name: str
    limit: float
    value: float
    where: str

    @property
    def holds(self):
        return self.value <= self.limit


def worst(points):
    """The greatest of {where: value}, the first name of two equal ones: (where, value)."""
    if not points:
        raise RoundError("no value to judge")
    return max(sorted(points.items()), key=lambda item: item[1])


def margins(found, judged=None, limits=kit.LIMITS):
    """The design margins after extraction (architecture, section "Sizing") from a Check and, where given, the
    crossings' verdicts of a sweep on the same layout."""
    spec = [corner.name for corner in kit.corners(limits)]
    forward = {corner: found.values["junction_forward"][corner] for corner in spec}
    energy = {corner: found.values["energy_cycle"][corner] for corner in spec}
    slowest = {f"sample {seed}": max(figures["delay_to_vnn_ns"], figures["delay_to_gnd_ns"])
               for seed, figures in found.samples.items()}
    crossing = [place for place in found.edges if place not in spec]
    marks = [Margin("junction_forward, every corner", refine.FORWARD_V, *reversed(worst(forward))),
             Margin("slowest sample at 1.3 V, ss_cold", refine.SAMPLES_NS, *reversed(worst(slowest))),
             Margin("slower edge at the worst crossing at 1.3 V", refine.CROSSING_NS,
                    found.edges[crossing[0]], crossing[0]),
             Margin("energy per cycle, every corner", refine.ENERGY_PJ, *reversed(worst(energy)))]
    if judged is not None:
        at = {verdict.crossing.name: mark.value for verdict in judged for mark in verdict.marks
              if mark.row == "junction_forward" and mark.value is not None}
        missing = [verdict.crossing.name for verdict in judged if verdict.crossing.vdd == crossings.STRESS_VDD
                   and verdict.crossing.name not in at]
        if missing:
            raise RoundError(f"the sweep left no junction_forward at {', '.join(missing)}")
        marks.append(Margin("junction_forward, every crossing", refine.FORWARD_V, *reversed(worst(at))))
    return marks


# ONE ROUND
@dataclasses.dataclass
class Sweep:
    judged: list            # crossings.Verdict of every crossing
    commands: list
    seconds: float
    document: Path


@dataclasses.dataclass
class Round:
    number: int
    sweep: Sweep            # on the layout that the round starts from
    crossing: str           # the worst crossing at 1.3 V of that sweep
    outcome: refine.Outcome
    views: Views            # the chosen sizes, drawn and extracted
    extract: list           # the signoff extract command
    check: Check
    margins: list
    seconds: float


def swept(views, folder, workers):
    """The crossing sweep on the views' layouts, its document in the folder: the Sweep."""
    folder = Path(folder)
    try:
        judged, seconds = crossings.run(workers, folder / "crossings.md", crossings.CONFIG, folder / "crossings",
                                        views.defines())
    except crossings.CrossingError as error:
        raise RoundError(f"the crossing sweep: {error}") from None
    commands = [command for command, _ in crossings.commands(workers, crossings.CONFIG, folder / "crossings",
                                                              views.defines())]
    return Sweep(judged, commands, seconds, folder / "crossings.md")


def worst_crossing(judged, vdd=refine.LOW_VDD):
    """The crossing at the supply that stopped switching or has the least margin, as crossings.worst_first orders."""
    at = [verdict for verdict in judged if math.isclose(verdict.crossing.vdd, vdd)]
    if not at:
        raise RoundError(f"the sweep has no crossing at {vdd:g} V")
    return crossings.worst_first(at)[0].crossing


def one_round(number, start, sweep, workers, budget, folder, log=print, limits=kit.LIMITS):
    """The loop from the start's sizes on its extraction, at the corners and the sweep's worst crossing at 1.3 V,
    then the chosen sizes drawn, extracted and checked: the Round."""
    began = time.monotonic()
    folder = Path(folder)
    crossing = worst_crossing(sweep.judged)
    corners = [*kit.corners(limits), refine.crossing_corner(crossing, crossings.PARAMS)]
    cells = refine.cells_of(start.table)
    outcome = refine.loop(cells, start.table, refine.extractions_of(start.extracted), corners, folder / "loop",
                          budget, crossing.name, log=log, limits=limits)
    text = design.table_text(header(number, start), outcome.chosen.cells, design.islands(start.table))
    views = draw(text, folder)
    extract_command = extract(views, workers)
    found = check(views, folder, crossing.name, workers, limits)
    return Round(number, sweep, crossing.name, outcome, views, extract_command, found, margins(found, None, limits),
                 time.monotonic() - began)


def header(number, start):
    return (f"Generated by `hipnel refine` (hipnel/refine.py, hipnel/rounds.py), round {number}, from the sizes of "
            f"{spice.shown(start.table)} and the extraction of their layout; the refinement report records the "
            f"run. Refine again rather than edit this file.")


# THE ROUNDS
@dataclasses.dataclass
class Rounds:
    rounds: list
    last_sweep: Sweep       # on the last round's layout, where it ran
    held: bool              # the rows after extraction met, with the design margins, corners and crossings
    chosen: Round           # the round whose table is written, or None
    seconds: float
    asked: int = ROUNDS     # the rounds asked for


def run(rounds=ROUNDS, budget=refine.BUDGET, workers=None, folder=FOLDER, start=None, log=print,
        output=design.TABLE, report=REPORT, limits=kit.LIMITS):
    """At most `rounds` rounds from the start's views (the committed ones unless given), stopping once a round's
    rows after extraction hold with the design margins at the corners and, by the sweep that starts the next round,
    at the crossings. The last round whose check found every row met has its table written over the output, with
    the report; where none did, the report is written in the folder alone and the rounds fail."""
    if not 1 <= rounds <= ROUNDS:
        raise RoundError(f"{rounds} rounds lie outside 1 to {ROUNDS}")
    began = time.monotonic()
    workers = workers or values_file.cores()
    folder = Path(folder)
    latest = start or committed()
    if start is None:
        extract(latest, workers)
    done, final, held = [], None, False
    for number in range(1, rounds + 1):
        log(f"round {number}: the crossing sweep on {spice.shown(latest.folder)}")
        sweep = swept(latest, folder / f"round{number}", workers)
        if done:
            held = judged_with(done[-1], sweep, limits)
            if held:
                break
        found = one_round(number, latest, sweep, workers, budget, folder / f"round{number}", log, limits)
        done.append(found)
        latest = found.views
        log(f"round {number}: {len(found.outcome.candidates)} points, every row "
            f"{'met' if found.check.met else 'not met'}, in {found.seconds:.0f} s")
    else:
        # The rounds are spent: the last layout's crossings are swept only where its corners hold every margin.
        last = done[-1]
        if last.check.met and all(margin.holds for margin in last.margins):
            final = swept(latest, folder / "final", workers)
            held = judged_with(last, final, limits)
    chosen = next((found for found in reversed(done) if found.check.met), None)
    outcome = Rounds(done, final, held, chosen, time.monotonic() - began, rounds)
    text = report_text(outcome, workers)
    spice.write(folder / "report.txt", text)
    if chosen is None:
        raise RoundError(f"no round's check after extraction found every row met; {spice.shown(folder / 'report.txt')} "
                         f"records the rounds")
    spice.write(output, chosen.views.table.read_text())
    spice.write(report, text)
    return outcome


def judged_with(found, sweep, limits=kit.LIMITS):
    """The round's margins again with the crossings of a sweep on its layout: whether every row was met and every
    margin holds."""
    found.margins = margins(found.check, sweep.judged, limits)
    return found.check.met and all(margin.holds for margin in found.margins)


# THE REPORT
def report_text(outcome, workers):
    spec = [corner.name for corner in kit.corners()]
    lines = [f"Refinement in rounds, written by `hipnel refine` (hipnel/rounds.py and hipnel/refine.py), starting "
             f"from the sizes of {spice.shown(design.TABLE)} and the extraction of their layout.",
             f"{len(outcome.rounds)} of the {outcome.asked} rounds asked (at most {ROUNDS}); signoff ran on {workers} "
             f"cores. Wall time on this machine: {outcome.seconds:.0f} s.",
             "Design margins after extraction: " + ", ".join(
                 f"{name} {value:g}" for name, value in (("junction_forward (V)", refine.FORWARD_V),
                                                         ("slowest sample at 1.3 V (ns)", refine.SAMPLES_NS),
                                                         ("slower edge at the worst crossing (ns)", refine.CROSSING_NS),
                                                         ("energy (pJ)", refine.ENERGY_PJ))) + "."]
    lines.append("The rows after extraction " + ("held with every design margin, at the corners and the crossings."
                                                 if outcome.held else "did not all hold with the design margins; "
                                                 "see each round's margins below."))
    lines.append(f"Table written: round {outcome.chosen.number}'s." if outcome.chosen else
                 "Table written: none, because no round's check found every row met.")
    for found in outcome.rounds:
        lines += round_lines(found, spec)
    if outcome.last_sweep:
        failing = [verdict.crossing.name for verdict in outcome.last_sweep.judged if verdict.fails]
        lines += ["", "SWEEP ON THE LAST ROUND'S LAYOUT", *(f"  {' '.join(command)}" for command in
                                                            outcome.last_sweep.commands),
                  f"  {len(failing)} of {len(outcome.last_sweep.judged)} crossings fail"
                  + (f": {', '.join(failing)}" if failing else "") + f" ({outcome.last_sweep.seconds:.0f} s)."]
    return "\n".join(lines) + "\n"


def round_lines(found, spec):
    outcome, chosen = found.outcome, found.outcome.chosen
    failing = [verdict.crossing.name for verdict in found.sweep.judged if verdict.fails]
    lines = ["", f"ROUND {found.number} ({found.seconds:.0f} s)",
             f"Sweep of the crossings on the layout it starts from ({found.sweep.seconds:.0f} s), "
             f"{spice.shown(found.sweep.document)}:", *(f"  {' '.join(command)}" for command in found.sweep.commands),
             f"  {len(failing)} of {len(found.sweep.judged)} crossings fail"
             + (f": {', '.join(failing)}" if failing else "") + f"; the worst at 1.3 V is {found.crossing}.",
             f"Loop: COBYQA (scipy.optimize) over {len(refine.VARIABLES)} variables at {', '.join(c.name for c in outcome.corners)}, "
             f"{len(outcome.candidates)} candidate points of at most {outcome.budget}, {outcome.runs} transients in "
             f"{outcome.loads} loads, {outcome.seconds:.0f} s; candidate {chosen.number} chosen, "
             + ("holding every bound of the loop." if chosen.feasible else
                f"the nearest, as no candidate held every bound (least margin {chosen.worst[1]:+.3f}, "
                f"{chosen.worst[0][1]} at {chosen.worst[0][0]})."),
             "", f"{'variable':<16} {'low':>6} {'high':>6} {'start':>8} {'chosen':>8}  about"]
    for variable in refine.VARIABLES:
        lines.append(f"{variable.name:<16} {variable.low:>6g} {variable.high:>6g} "
                     f"{outcome.start.values[variable.name]:>8.4f} {chosen.values[variable.name]:>8.4f}  "
                     f"{variable.about}")
    lines += ["", f"Drawn and extracted: {spice.shown(found.views.table)}, {spice.shown(found.views.folder)}",
              f"  {' '.join(found.extract)}", "Checked after extraction:",
              *(f"  {' '.join(command)}" for command in found.check.commands),
              "  every row " + ("met." if found.check.met else "not met: " + "; ".join(found.check.missed)), "",
              "THE LOOP BESIDE THE EXTRACTION, THE CHOSEN SIZES",
              f"{'figure':<18} {'at':<18} {'loop':>9} {'extracted':>10}  signoff sim"]
    for figure, what, where in refine_beside(found, spec):
        lines.append(f"{figure:<18} {where[0]:<18} {where[1]:>9.4g} {where[2]:>10.4g}  {what}")
    switched, least, greatest = sample_delays(found.check.samples)
    lines += ["", f"{LOW_VDD_ROW} after extraction: {switched} of {len(found.check.samples)} samples switch at "
                  f"{refine.LOW_VDD:g} V, slower edge from {least:.2f} to {greatest:.2f} ns.",
              "", "DESIGN MARGINS AFTER EXTRACTION"]
    for margin in found.margins:
        lines.append(f"  {margin.name:<44} {margin.value:>8.4g} at {margin.where:<18} (at most {margin.limit:g}) "
                     f"{'holds' if margin.holds else 'MISSED'}")
    if not any("crossing" in margin.name and "junction" in margin.name for margin in found.margins):
        lines.append("  junction_forward at the crossings: judged by the sweep that starts the next round, where "
                     "one ran")
    return lines


def refine_beside(found, spec):
    """(figure, what signoff gives, (place, loop value, extracted value)) for each figure of BESIDE."""
    figures, check_values = found.outcome.chosen.figures, found.check.values
    low = refine.rows()[LOW_VDD_ROW]["corners"]
    rows = []
    for figure, row, what, kind in BESIDE:
        places = spec if kind == "spec" else low if kind == "low" else [found.crossing]
        for place in places:
            loop_value = figures.get(place, {}).get(figure)
            if loop_value is None:
                continue
            value = check_values[row][place] if row else found.check.edges[place]
            rows.append((figure, what, (place, loop_value, value)))
    return rows
