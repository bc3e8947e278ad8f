"""The refinement, the second step of the sizing (architecture, section "Sizing"; design review, R3): scipy.optimize
over ngspice runs of the schematic benches at every corner, until every bound of the loop holds with the design
margins, at the least energy per cycle at tt, then the end check of the chosen sizes by `signoff sim`."""

import concurrent.futures
import dataclasses
import math
import re
import time
from pathlib import Path

import numpy
import scipy.optimize

from . import ROOT, bootstrap, design, kit, measure, ngspice, operating, sizing, spice, stress, wiring
from . import values as values_file

CELL = design.SHIFTER
BUDGET = 100                # candidate points, at most
GRID = 0.01                 # um, the grid of every drawn size
REPORT = ROOT / "design" / "refinement_report.txt"
CONFIG = ROOT / "signoff" / "hipnel.toml"
TRANSIENT = ROOT / "benches" / "transient.sp"

# DESIGN MARGINS (architecture, section "Sizing") AND THE POINTS OF THE LOOP
DELAY_NS = 5.0
# The loop's benches carry the extracted wiring as capacitance to VSS, which gives 0.64 pJ less than the extracted
# shifter at tt (7.80 against 8.44 pJ for the sizes of the first layout); the bound keeps 1 pJ below the row's limit.
ENERGY_PJ = 7.0
STATIC_NA = 20.0
PEAK_5V0_V = 5.2
LOW_VDD = 1.3               # the 1.3 V point of low_vdd_switching, at its corner
STRETCH_VDD = 1.0           # the stretch row vdd_1v0_switching
# COBYQA's trust region on the unit cube of the variables: its first radius, and the radius at which it stops, about
# one grid step of the narrowest variable.
FIRST_RADIUS = 0.25
LAST_RADIUS = 0.005
NO_EDGE_NS = 50.0           # the transient bench's half-period: the delay of an OUT edge that never comes
LOW_VDD_ROW = "low_vdd_switching"
# The extracted switch held BOOT's low level about 0.09 V above its schematic (-1.344 V against -1.252 V at ss_cold,
# signoff run of the first cut). The loop now carries the extracted wiring of N1, N2 and the chain, so it holds
# BOOT at Cboost's target of -1.25 V, 0.10 V inside the row's limit. With 0.05 V more, no point held this bound,
# the forward bias and the 1.3 V delay together (two searches of 60 and 100 points).
BOOT_WIRING_V = 0.0
# The stress bench starts each edge from BOOT and N1 at leaked levels as well, which forward-biases the junctions
# further than the loop's transient does: 0.271 V against 0.229 V at ss_cold for the first cut, and 0.322 V against
# 0.300 V at ff_hot for the first search without this margin. The loop holds its forward bias this far inside the
# row's limit.
FORWARD_MARGIN_V = 0.05
# With the wiring in the loop, a point at 8.5 ns at 1.3 V (ss_cold) had samples 1 and 32 of the 40 past the 10 ns of
# the row, so the loop holds the slower edge this far inside it.
LOW_VDD_MARGIN_NS = 2.0


class RefineError(Exception):
    pass


class BudgetSpent(Exception):
    pass


# VARIABLES
@dataclasses.dataclass(frozen=True)
class Variable:
    """One variable of the search and the sizes that follow from it. A 'ratio' multiplies the width of the
    reference device of the same cell, a 'scale' multiplies the first cut's width, a 'side' is a capacitor's side
    and a 'strength' divides the first cut's length."""
    name: str
    about: str
    low: float
    high: float
    cell: str
    devices: tuple
    kind: str
    reference: str = ""

    def first_cut(self, name):
        table = sizing.STAGE if self.cell == CELL else sizing.SWITCH
        if name not in table:
            raise RefineError(f"{self.name}: the first cut has no {self.cell}.{name}")
        return table[name]

    def start(self, cells):
        """The variable's value at the sizes given ({cell: {name: Device}}), from its first device."""
        found = cells.get(self.cell, {})
        missing = [name for name in (*self.devices, *([self.reference] if self.reference else [])) if name not in found]
        if missing:
            raise RefineError(f"{self.name}: the device table has no {', '.join(f'{self.cell}.{m}' for m in missing)}")
        device = found[self.devices[0]]
        if self.kind == "ratio":
            return device.w / found[self.reference].w
        if self.kind == "scale":
            return device.w / self.first_cut(device.name)[1]
        if self.kind == "side":
            return device.w
        if self.kind == "strength":
            return self.first_cut(device.name)[2] / device.l
        raise RefineError(f"{self.name}: unknown kind {self.kind!r}")

    def check(self, value):
        if not (math.isfinite(value) and self.low - 1e-9 <= value <= self.high + 1e-9):
            raise RefineError(f"{self.name} = {value:.6g} lies outside its bounds, {self.low:g} to {self.high:g}")

    def apply(self, value, cells):
        """The devices of its cell that this variable sizes, at the value, on the grid."""
        self.check(value)
        found = cells[self.cell]
        moved = {}
        for name in self.devices:
            device = found[name]
            if self.kind == "ratio":
                moved[name] = dataclasses.replace(device, w=snap(value * found[self.reference].w))
            elif self.kind == "scale":
                moved[name] = dataclasses.replace(device, w=snap(value * self.first_cut(name)[1]))
            elif self.kind == "side":
                moved[name] = dataclasses.replace(device, w=snap(value), l=snap(value))
            else:
                moved[name] = dataclasses.replace(device, l=snap(self.first_cut(name)[2] / value))
        return moved


def snap(value):
    return round(round(value / GRID) * GRID, 2)


# The bounds keep every device within what the layout draws: widths from the kit's least (0.42 um) to 8 um, Cboost
# from 6 to 12 um a side, the chain's lengths from 0.38 to 1.33 um.
VARIABLES = (
    Variable("pullup_ratio", "stage pull-up width over the stage pull-down width", 4.0, 16.0, CELL, ("pullup",),
             "ratio", "pulldown"),
    Variable("cascode_ratio", "MN3 and MN4 width over the stage pull-down width", 1.0, 8.0, CELL, ("cascode",),
             "ratio", "pulldown"),
    Variable("keeper_ratio", "keeper width over the stage pull-down width", 0.84, 4.0, CELL, ("keeper",),
             "ratio", "pulldown"),
    # MN6 is left at its first cut: it holds OUT at VSS in standby, and the standby rows and the pump's hold
    # requirement, not the energy, set its width.
    Variable("driver_scale", "MN5 and MP3 widths over their first cut", 0.5, 3.0, CELL, ("mn5", "mp3"), "scale"),
    Variable("load_scale", "stage node load width over its first cut", 0.25, 2.0, CELL, ("load",), "scale"),
    Variable("cboost_side", "Cboost's side (um)", 6.0, 12.0, bootstrap.CELL, ("cboost",), "side"),
    Variable("chain_strength", "the delay chain's second inverter, first-cut length over length", 0.75, 2.0,
             bootstrap.CELL, ("inv2p", "inv2n"), "strength"),
)


def cells_of(table):
    return {cell: design.devices(cell, table) for cell in spice.CELLS}


def sized(values, cells, variables=VARIABLES):
    """The cells with every variable's devices at its value ({name: value})."""
    moved = {cell: dict(found) for cell, found in cells.items()}
    for variable in variables:
        moved[variable.cell].update(variable.apply(values[variable.name], cells))
    return moved


def starts(cells, variables=VARIABLES):
    values = {variable.name: variable.start(cells) for variable in variables}
    for variable in variables:
        variable.check(values[variable.name])
    return values


# BOUNDS OF THE LOOP
@dataclasses.dataclass(frozen=True)
class Bound:
    figure: str
    sense: str              # "max" or "min"
    limit: float
    source: str
    corners: tuple = ()     # none: every corner
    flag: bool = False      # a 0/1 figure, whose margin is 0 wherever it holds

    def margin(self, value):
        """The distance inside the bound, over the bound's size: negative outside it."""
        scale = abs(self.limit) or 1.0
        return (self.limit - value) / scale if self.sense == "max" else (value - self.limit) / scale

    def applies(self, corner):
        return not self.corners or corner in self.corners


def rows(limits=kit.LIMITS):
    try:
        return kit.rows(limits)
    except kit.KitError as error:
        raise RefineError(str(error)) from None


def limit(found, name):
    row = found.get(name)
    if row is None or ("max" not in row and "min" not in row):
        raise RefineError(f"the specification has no bounded row {name}")
    return row.get("max", row.get("min"))


def bounds(limits=kit.LIMITS):
    """The bounds of the loop: the design targets, the rows that the transient bench also gives at their limits, the
    Cboost target, and the 1.3 V point."""
    found = rows(limits)
    low_corners = tuple(found.get(LOW_VDD_ROW, {}).get("corners", ()))
    if not low_corners:
        raise RefineError(f"the specification names no corner for {LOW_VDD_ROW}")
    return (
        Bound("delay_to_vnn_ns", "max", DELAY_NS, "design target"),
        Bound("delay_to_gnd_ns", "max", DELAY_NS, "design target"),
        Bound("energy_pj", "max", ENERGY_PJ, "design target"),
        Bound("ivnn_out_vnn_na", "max", STATIC_NA, "design target"),
        Bound("ivnn_out_gnd_na", "max", STATIC_NA, "design target"),
        Bound("peak_5v0_v", "max", PEAK_5V0_V, "design target"),
        Bound("peak_1v8_v", "max", limit(found, "stress_1v8"), "row stress_1v8"),
        Bound("forward_bias_v", "max", limit(found, "junction_forward") - FORWARD_MARGIN_V,
              "row junction_forward less the leaked levels' part"),
        Bound("boot_low_v", "max", bootstrap.TARGET_V1 - BOOT_WIRING_V, "Cboost's target less the wiring's shift"),
        Bound("switched", "min", 1, "rows out_vnn_level and out_gnd_level", flag=True),
        Bound("low_vdd_switched", "min", 1, f"row {LOW_VDD_ROW}", low_corners, flag=True),
        Bound("low_vdd_delay_ns", "max", measure.SWITCH_TIME * 1e9 - LOW_VDD_MARGIN_NS,
              f"row {LOW_VDD_ROW}, less the spread of its samples", low_corners),
    )


# THE RUNS OF ONE CORNER
PULSE = re.compile(r"^(vinput\s+in\s+0\s+)pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)\s*$", re.M | re.I)
TRAN = re.compile(r"^\.tran\s+(.+?)\s*$", re.M | re.I)
PORTS = ["in", "out", "vdd", "vnn", "vss"]


def transient_circuit(path=TRANSIENT):
    """The transient bench's circuit with IN's delay, width and period as parameters, their values in the bench,
    and the bench's .tran arguments."""
    text = Path(path).read_text()
    title, body = text.split("\n", 1)
    circuit = body.split(".control", 1)[0]
    pulse, tran = PULSE.search(circuit), TRAN.search(circuit)
    if not pulse or not tran:
        raise RefineError(f"{path}: no 'vinput in 0 pulse(0 {{vdd}} ...)' and .tran line to move")
    delay, rise, fall, width, period = pulse.groups()[1:]
    circuit = PULSE.sub(rf"\g<1>pulse(0 {{vdd}} {{in_delay}} {rise} {fall} {{in_width}} {{in_period}})", circuit)
    circuit = TRAN.sub("", circuit)
    timing = {"in_delay": delay, "in_width": width, "in_period": period}
    return title, circuit, timing, tran.group(1), spice_seconds(rise)


# The bootstrap bench's switch and load, beside the shifter in the same circuit, under names of their own.
BOOTSTRAP_LINES = ("vinput", "xdut", "xpullup", "rstage")
BOOTSTRAP_NAMES = {"vinput": "vboot_in", "in": "boot_in", "xdut": "xswitch", "boot": "boot_out", "xpullup": "xboot_load",
                   "stage": "boot_stage", "rstage": "rboot_stage", "vdd": "boot_vdd"}
BOOTSTRAP_WINDOW = (5e-9, 30e-9)    # the bench's search for BOOT's minimum


def bootstrap_copy(text):
    """The bootstrap bench's input, switch, load and stand-in resistor, renamed."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in BOOTSTRAP_LINES:
            found[words[0].lower()] = " ".join(BOOTSTRAP_NAMES.get(word.lower(), word) for word in words)
    missing = [name for name in BOOTSTRAP_LINES if name not in found]
    if missing:
        raise RefineError(f"the bootstrap bench has no {', '.join(missing)} line")
    # A supply of its own, so that the shifter's energy is the shifter's alone.
    return "\n".join(["vboot_supply boot_vdd 0 {vdd}"] + [found[name] for name in BOOTSTRAP_LINES]) + "\n"


def spice_seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise RefineError(f"{text!r} is not a time")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


class Worker:
    """One ngspice at one corner, in its own folder, holding one copy of the shifter on the transient bench's
    circuit with every size and IN's timing as a parameter. Each candidate moves the sizes with alterparam and reset
    and runs the transient bench, the settling run of the static bench and, where asked, the low supply point."""

    def __init__(self, corner, folder, cells, table=design.TABLE, wired=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist, self.values = spice.parametric(cells, table)
        netlist = wiring.annotate(netlist, wired or {})
        load = spice.load_line(pullup=spice.standing(cells)[CELL]["pullup"])
        copy = bootstrap_copy(spice.render("bootstrap.sp.j2", bootstrap.CELL, table, devices=cells[bootstrap.CELL],
                                           load_line=load))
        title, circuit, self.timing, self.arguments, edge = transient_circuit()
        self.settling = {"in_delay": "100n", "in_width": f"{operating.HIGH_UNTIL - 100e-9 - edge:.6g}",
                         "in_period": "10u"}
        (self.folder / "header.spice").write_text(ngspice.header(corner))
        (self.folder / "cells.spice").write_text(netlist)
        parameters = " ".join(f"{name}={value}" for name, value in self.timing.items())
        sizes = "\n".join(f".param {name}={value:.6g}" for name, value in self.values.items())
        (self.folder / "refine.sp").write_text(
            f"{title} (refinement at {corner.name}; IN's timing and every size are parameters)\n"
            f".include header.spice\n.param {parameters}\n{sizes}\n.include cells.spice\n{circuit}"
            f"* THE BOOTSTRAP BENCH'S SWITCH AND LOAD\n{copy}.end\n")
        self.devices = stress.flatten(netlist, CELL, "xdut", PORTS)
        self.runs = 0
        self.session = ngspice.Session(self.folder)
        self.session.send(["source refine.sp"])
        self.loads = 1

    def move(self, cells):
        """The alterparam commands that take the deck from its present sizes to the cells'."""
        values = spice.sizes(cells)
        changed = [f"alterparam {name}={value:.6g}" for name, value in values.items() if self.values.get(name) != value]
        self.values = values
        return changed

    def run(self, name, vdd, timing, arguments, commands=()):
        """One transient of the deck at a supply and IN's timing, after the commands that move the sizes."""
        self.runs += 1
        steps = [*commands, f"alterparam vdd={vdd:g}", *(f"alterparam {key}={value}" for key, value in timing.items()),
                 "reset", f"tran {arguments}", f"write {name}.raw", "destroy all"]
        self.session.send(steps)
        return self.folder / f"{name}.raw"

    def transient(self, name, vdd, commands=()):
        raw = self.run(name, vdd, self.timing, self.arguments, commands)
        return transient_figures(raw, self.devices)

    def evaluate(self, cells, low_vdd=False):
        """Every figure of the loop at this corner for one candidate."""
        figures = self.transient("transient", self.corner.vdd, self.move(cells))
        settle = self.run("settle", self.corner.vdd, self.settling, f"1n {operating.LOW_UNTIL:g} 0 5n")
        figures.update(static_figures(settle))
        if low_vdd:
            at = self.transient("low_vdd", LOW_VDD)
            figures["low_vdd_switched"] = at["switched"]
            figures["low_vdd_delay_ns"] = max(at["delay_to_vnn_ns"], at["delay_to_gnd_ns"])
        return figures

    def supply(self, vdd, cells):
        """The transient bench's figures at another supply, with the delay chain's part of each delay."""
        return self.transient(f"vdd_{vdd:g}", vdd, self.move(cells))

    def close(self):
        self.session.close()


# FIGURES FROM THE RUNS
def edge_delay(time, trigger, target, number):
    try:
        return measure.delay(time, trigger, target, number) * 1e9
    except measure.MeasureError:
        if measure.crossings(time, *trigger).size < number:
            raise
        return NO_EDGE_NS


def transient_figures(raw, devices):
    """Delays (the worse of two cycles, the half-period where OUT never follows), energy, switching, BOOT's lowest
    level, the stress peaks and the delay chain's delays of one transient bench run."""
    traces = measure.read(raw, lambda name: name.startswith("v(") or name in ("i(vsupply)", "i(vneg)"))
    for name in measure.TRACES:
        if name not in traces:
            raise measure.MeasureError(f"{raw}: no trace {name}")
    time = traces["time"]
    half_vdd, half_vnn = measure.rail(traces, "v(vdd)") / 2, measure.rail(traces, "v(vnn)") / 2
    delays = {name: edge_delay(time, (traces["v(in)"], half_vdd, edge),
                               (traces["v(out)"], half_vnn, measure.opposite(edge)), number)
              for name, (edge, number) in measure.DELAYS.items()}
    # N2 of the switch that boosts for each edge falls through VDD/2: switch 1 after IN rises, switch 2 after it
    # falls (through the complement of IN).
    chain = {name: edge_delay(time, (traces["v(in)"], half_vdd, edge),
                              (traces[f"v(xdut.xboot{1 if edge == 'rise' else 2}.n2)"], half_vdd, "fall"), number)
             for name, (edge, number) in measure.DELAYS.items()}
    voltages = {name[2:-1]: wave for name, wave in traces.items() if name.startswith("v(")}
    peaks = stress.peaks(devices, time, voltages)
    bias = stress.forward_bias(devices, time, voltages)
    worse = {edge: max(("first", "second"), key=lambda cycle: delays[f"{edge}_{cycle}"]) for edge in ("vnn", "gnd")}
    return {
        "delay_to_vnn_ns": delays[f"vnn_{worse['vnn']}"],
        "delay_to_gnd_ns": delays[f"gnd_{worse['gnd']}"],
        "chain_to_vnn_ns": chain[f"vnn_{worse['vnn']}"],
        "chain_to_gnd_ns": chain[f"gnd_{worse['gnd']}"],
        "energy_pj": measure.cycle_energy(traces) * 1e12,
        "switched": float(measure.switched(traces)),
        "boot_low_v": float(measure.window(time, traces["v(boot_out)"], *BOOTSTRAP_WINDOW)[1].min()),
        "peak_1v8_v": peaks["1v8"].value,
        "peak_5v0_v": peaks["5v0"].value,
        "forward_bias_v": bias.value,
    }


def static_figures(raw):
    """The current from VNN at the end of each held state of the settling run (nA): IN high, then IN low."""
    traces = measure.read(raw, ["i(vneg)"])
    if traces["time"][-1] < operating.LOW_UNTIL * (1 - 1e-6):
        raise measure.MeasureError(f"{raw}: the run ends at {traces['time'][-1]:.3g} s, before {operating.LOW_UNTIL:g} s")
    current = numpy.interp([operating.HIGH_UNTIL, operating.LOW_UNTIL], traces["time"], traces["i(vneg)"])
    return {"ivnn_out_vnn_na": abs(float(current[0])) * 1e9, "ivnn_out_gnd_na": abs(float(current[1])) * 1e9}


# CANDIDATES AND THE SEARCH
@dataclasses.dataclass
class Candidate:
    number: int
    values: dict            # variable: value
    cells: dict             # cell: {name: Device}
    figures: dict           # corner: {figure: value}
    margins: dict           # (corner, figure): margin
    objective: float        # energy at the objective's corner (pJ)
    flags: tuple = ()       # the figures of margins that are 0 wherever they hold

    @property
    def feasible(self):
        return all(margin >= 0 for margin in self.margins.values())

    @property
    def worst(self):
        """The least margin, ((corner, figure), margin); of a figure that is not a flag where one exists."""
        graded = {key: margin for key, margin in self.margins.items() if key[1] not in self.flags or margin < 0}
        return min((graded or self.margins).items(), key=lambda item: item[1])


def judge(number, values, cells, figures, bounds_, objective_corner):
    """A candidate from its figures at each corner: a missing or non-finite figure is an error."""
    margins = {}
    for corner, found in figures.items():
        for bound in bounds_:
            if not bound.applies(corner):
                continue
            value = found.get(bound.figure)
            if value is None or not math.isfinite(value):
                raise RefineError(f"candidate {number}: the runs at {corner} gave no {bound.figure}")
            margins[(corner, bound.figure)] = bound.margin(value)
    if objective_corner not in figures or not math.isfinite(figures[objective_corner].get("energy_pj", math.nan)):
        raise RefineError(f"candidate {number}: the runs at {objective_corner} gave no energy_pj")
    flags = tuple(bound.figure for bound in bounds_ if bound.flag)
    return Candidate(number, values, cells, figures, margins, figures[objective_corner]["energy_pj"], flags)


def best(candidates):
    """The feasible candidate of least objective, the earlier of two equal ones; None if none is feasible."""
    feasible = [candidate for candidate in candidates if candidate.feasible]
    return min(feasible, key=lambda candidate: (candidate.objective, candidate.number)) if feasible else None


def record(candidate):
    """One line of the candidates' record: the variables, then every figure at each corner."""
    values = " ".join(f"{name}={value:.4f}" for name, value in candidate.values.items())
    figures = " ".join(f"{corner}:{name}={value:.5g}" for corner, found in candidate.figures.items()
                       for name, value in found.items())
    return f"{candidate.number} {'holds' if candidate.feasible else 'misses'} {values} {figures}"


def search(evaluate, cells, budget, corners, bounds_, objective_corner="tt", variables=VARIABLES, log=None):
    """COBYQA over the variables, each mapped onto [0, 1] between its bounds, from the given sizes. evaluate(cells)
    returns {corner: {figure: value}}. Each distinct set of sizes on the grid is one candidate point, and the search
    stops once the budget of points is spent or COBYQA ends. Returns (every candidate, the best)."""
    if not 1 <= budget <= BUDGET:
        raise RefineError(f"a budget of {budget} candidate points is outside 1 to {BUDGET}")
    start = starts(cells, variables)
    spans = [(variable.low, variable.high - variable.low) for variable in variables]
    candidates, seen = [], {}

    def values_of(unit):
        values = {}
        for variable, (low, span), part in zip(variables, spans, unit):
            value = low + float(part) * span
            variable.check(value)
            values[variable.name] = value
        return values

    def point(unit):
        # COBYQA in this scipy can ask for a point past the bounds (cboost_side at 12.34 of 6 to 12 was seen), so the
        # point is taken on the nearest face of the unit cube
        values = values_of(numpy.clip(numpy.asarray(unit, dtype=float), 0.0, 1.0))
        moved = sized(values, cells, variables)
        key = tuple((cell, name, device.w, device.l) for cell in sorted(moved) for name, device in moved[cell].items())
        if key not in seen:
            if len(candidates) >= budget:
                raise BudgetSpent
            figures = evaluate(moved)
            missing = [corner for corner in corners if corner not in figures]
            if missing:
                raise RefineError(f"candidate {len(candidates) + 1}: no runs at {', '.join(missing)}")
            candidate = judge(len(candidates) + 1, values, moved, figures, bounds_, objective_corner)
            candidates.append(candidate)
            seen[key] = candidate
            if log:
                log(record(candidate), detail=True)
                corner, figure = candidate.worst[0]
                log(f"candidate {candidate.number:2d}: energy {candidate.objective:.4f} pJ at {objective_corner}, "
                    f"{'holds every bound' if candidate.feasible else 'misses'}; least margin "
                    f"{candidate.worst[1]:+.3f} ({figure} at {corner})", detail=False)
        return seen[key]

    origin = numpy.array([(start[variable.name] - low) / span for variable, (low, span) in zip(variables, spans)])
    origin = numpy.clip(origin, 0.0, 1.0)
    try:
        point(origin)
        scipy.optimize.minimize(
            lambda unit: point(unit).objective, origin, method="COBYQA",
            bounds=scipy.optimize.Bounds(numpy.zeros(len(variables)), numpy.ones(len(variables))),
            constraints=[scipy.optimize.NonlinearConstraint(
                lambda unit: numpy.array(list(point(unit).margins.values())), 0.0, numpy.inf)],
            options={"maxfev": 20 * BUDGET, "initial_tr_radius": FIRST_RADIUS, "final_tr_radius": LAST_RADIUS,
                     "disp": False})
    except BudgetSpent:
        pass
    chosen = best(candidates)
    if chosen is None:
        nearest = max(candidates, key=lambda candidate: candidate.worst[1])
        (corner, figure), margin = nearest.worst
        raise RefineError(f"the budget of {budget} candidate points ran out without a point that holds every bound; "
                          f"the nearest, candidate {nearest.number}, misses {figure} at {corner} by {-margin:.3g} of "
                          f"its bound")
    return candidates, chosen


# THE END CHECK
# `signoff sim` runs these benches on the chosen sizes' schematic with the loop's wiring, and judges their rows
END_BENCHES = ("levels", "standby", "static", "stress", "bootstrap", "transient")
# The rows that the report prints from what it leaves, by bench
END_ROWS = {
    "levels": ("out_vnn_level", "out_gnd_level"),
    "standby": ("standby_in_low", "standby_in_high", "restart_in_low", "restart_in_high"),
    "static": ("static_out_vnn", "static_out_gnd"),
    "stress": ("stress_1v8", "stress_5v0", "junction_forward"),
    "bootstrap": ("boot_prediction", "boot_low"),
    "transient": ("delay_to_vnn", "delay_to_gnd", "delay_agreement", "energy_cycle"),
}
SAMPLE = re.compile(r"^(\S+) vdd=(\S+) sample (\d+)$")


@dataclasses.dataclass
class EndCheck:
    command: list           # the signoff sim command line, run from the project's root
    folder: Path            # its --out folder
    values: dict            # row: {where: value}, from spec/values.csv
    samples: dict           # seed: the sample's printed figures


def end_views(text, folder, wired):
    """The chosen sizes' device table, and their schematics and benches with the loop's wiring on each cell's nets,
    in the folder, where the configuration's [vars] table and views can point: (table, views)."""
    folder = Path(folder)
    table = spice.write(folder / "table.toml", text)
    views = folder / "views"
    for path, view in spice.views(table).items():
        cell = Path(path).stem
        if path.startswith("build/cells/") and cell in wired:
            view = wiring.annotate(view, {cell: wired[cell]})
        spice.write(views / Path(path).relative_to("build"), view)
    return table, views


def end_command(folder, table, views, count, workers, corners=None, config=CONFIG, benches=END_BENCHES):
    """A signoff sim command of the end check, writing into the folder. Without corners each row runs at its own, as
    in the sign-off."""
    command = ["signoff", "sim", str(spice.shown(config)), *benches, "--schematic", "--samples", str(count),
               "-j", str(workers), "--out", str(spice.shown(folder)), "-D", f"views={spice.shown(views)}",
               "-D", f"table={spice.shown(table)}"]
    return command + (["--corner", ",".join(corners)] if corners else [])


def simulate(command, folder):
    """A signoff sim command run from the project's root, writing into the folder, and the figures that it leaves in
    spec/values.csv. Fails with the lines that signoff printed of each row that it did not find met."""
    folder = Path(folder)
    try:
        code, stdout, stderr, log = values_file.run(command, folder, "the end check")
    except values_file.ValuesError as error:
        raise RefineError(str(error)) from None
    if code != 0:
        said = [line for line in stdout.splitlines() if line.startswith("row ") and ", met " not in line]
        raise RefineError(f"`{' '.join(command)}` exited with {code} (see {log}): "
                          + ("; ".join(said) or stderr.strip()[-300:] or "it printed no reason"))
    return read_values(folder / "spec" / "values.csv")


def read_values(path):
    """spec/values.csv of a signoff sim run, as {row: {where: value}}."""
    try:
        return values_file.read(path)
    except values_file.ValuesError as error:
        raise RefineError(str(error)) from None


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
            raise RefineError(f"{log}: {error.strerror or error}") from None
        missing = [name for name in ("delay_to_vnn_ns", "delay_to_gnd_ns") if name not in figures]
        if missing:
            raise RefineError(f"{log}: no figure {', '.join(missing)}")
        found[int(seed)] = dict(figures, switched=values[row][where])
    return found


def end_check(text, folder, wired, corners=None, workers=1, config=CONFIG, limits=kit.LIMITS):
    """The end check of the chosen sizes: `signoff sim` of END_BENCHES on their schematic with the loop's wiring, the
    mismatch row at its count of samples. Fails where signoff found a row unmet or left no value of a row that the
    report prints."""
    folder = Path(folder)
    count = int(rows(limits)[LOW_VDD_ROW]["samples"])
    table, views = end_views(text, folder, wired)
    command = end_command(folder / "signoff", table, views, count, workers, corners, config)
    values = simulate(command, folder / "signoff")
    wanted = corners or [corner.name for corner in kit.corners(limits)]
    missing = [f"{row} at {corner}" for names in END_ROWS.values() for row in names for corner in wanted
               if corner not in values.get(row, {})]
    if missing:
        raise RefineError(f"signoff sim left no value of {', '.join(missing)}")
    samples = read_samples(values, folder / "signoff")
    if len(samples) != count:
        raise RefineError(f"signoff sim left {len(samples)} samples of {LOW_VDD_ROW}, not {count}")
    return EndCheck(command, folder / "signoff", values, samples)


def sample_delays(samples):
    """How many samples switched, and the least and the greatest of their slower edges (ns)."""
    slower = [max(figures["delay_to_vnn_ns"], figures["delay_to_gnd_ns"]) for figures in samples.values()]
    if not slower:
        raise RefineError("no mismatch samples")
    return sum(1 for figures in samples.values() if figures["switched"] == 1), min(slower), max(slower)


# THE REFINEMENT
@dataclasses.dataclass
class Outcome:
    candidates: list
    chosen: Candidate
    start: Candidate
    supplies: dict          # corner: {vdd: figures}
    runs: int               # transients in the corners' ngspice processes
    loads: int
    seconds: float
    budget: int
    end: EndCheck = None
    wiring: Path = wiring.WIRING


def corners_named(names, limits=kit.LIMITS):
    return [kit.corner(name, limits) for name in names] if names else kit.corners(limits)


def refine(start_table=design.FIRST_CUT, output=design.TABLE, report=REPORT, budget=BUDGET, corner_names=None,
           folder=ROOT / "build" / "refine", finish=True, log=print, workers=None, wiring_file=wiring.WIRING):
    """The search from the start table's sizes, then, with finish, the supplies of the chosen sizes in the loop and
    the end check by `signoff sim`; writes the device table and the report only when the end check passes. Returns
    the Outcome."""
    began = time.monotonic()
    corners = corners_named(corner_names)
    names = [corner.name for corner in corners]
    found_bounds = bounds()
    cells = cells_of(start_table)
    starts(cells)   # a start outside the bounds fails here, before any ngspice starts
    wired = wiring.load(wiring_file)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kept = open(folder / "candidates.txt", "w")

    def note(text, detail):
        if detail:
            kept.write(text + "\n")
            kept.flush()
        elif log:
            log(text)

    low_corners = next(bound.corners for bound in found_bounds if bound.figure == "low_vdd_switched")
    loop = []
    try:
        loop += [Worker(corner, folder / corner.name, cells, start_table, wired) for corner in corners]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(loop)) as pool:
            def evaluate(moved):
                runs = {worker.corner.name: pool.submit(worker.evaluate, moved, worker.corner.name in low_corners)
                        for worker in loop}
                figures = {}
                for name, run in runs.items():
                    try:
                        figures[name] = run.result()
                    except (ngspice.SimulationError, measure.MeasureError, stress.StressError) as error:
                        raise RefineError(f"{name}: {error}") from None
                return figures

            objective = "tt" if "tt" in names else names[0]
            candidates, chosen = search(evaluate, cells, budget, names, found_bounds, objective, log=note)
            supplies = {}
            if finish:
                for vdd in (LOW_VDD, STRETCH_VDD):
                    runs = {worker.corner.name: pool.submit(worker.supply, vdd, chosen.cells) for worker in loop}
                    for name, run in runs.items():
                        supplies.setdefault(name, {})[vdd] = run.result()
    finally:
        for worker in loop:
            worker.close()
        kept.close()
    outcome = Outcome(candidates, chosen, candidates[0], supplies, sum(w.runs for w in loop),
                      sum(w.loads for w in loop), 0.0, budget, wiring=Path(wiring_file))
    if not finish:
        outcome.seconds = time.monotonic() - began
        return outcome
    text = design.table_text(header(start_table, output, report, wiring_file), chosen.cells,
                             design.islands(start_table))
    outcome.end = end_check(text, folder / "end", wired, corner_names, workers or values_file.cores())
    outcome.seconds = time.monotonic() - began
    spice.write(output, text)
    spice.write(report, report_text(outcome, started(start_table, output), found_bounds))
    return outcome


def started(start_table, output):
    """The start of a refinement, as its outputs name it."""
    start = Path(start_table).resolve()
    return "the previous version of the device table" if start == Path(output).resolve() else spice.shown(start)


def header(start_table, output, report, wiring_file):
    """The first line of a refined device table."""
    return (f"Generated by `hipnel refine` (hipnel/refine.py) from the sizes of {started(start_table, output)} and "
            f"the wiring of {spice.shown(wiring_file)}; {spice.shown(report)} records the run. Refine again rather "
            f"than edit this file.")


# THE REPORT
def report_text(outcome, source, found_bounds):
    chosen, start = outcome.chosen, outcome.start
    corners = list(chosen.figures)
    bound_cv2 = load_bound()
    lines = [f"Refinement of the shifter's sizes, written by `hipnel refine` (hipnel/refine.py), starting from the "
             f"sizes of {source}.", "",
             f"COBYQA (scipy.optimize) over {len(VARIABLES)} variables, each on [0, 1] between its bounds; budget "
             f"{outcome.budget} candidate points.",
             f"Candidate points run: {len(outcome.candidates)}; the chosen one is candidate {chosen.number}.",
             f"ngspice: one process per corner ({outcome.loads} loads of the deck) ran {outcome.runs} transients, those "
             f"of the loop and of the supplies; then one signoff sim run, the end check below.",
             f"Wall time on this machine: {outcome.seconds:.0f} s.",
             f"The loop and the end check carried the wiring of {spice.shown(outcome.wiring)}, each net's capacitance "
             f"to VSS.", "",
             "VARIABLES", f"{'name':<16} {'low':>6} {'high':>6} {'start':>8} {'end':>8}  about"]
    for variable in VARIABLES:
        lines.append(f"{variable.name:<16} {variable.low:>6g} {variable.high:>6g} {start.values[variable.name]:>8.4f} "
                     f"{chosen.values[variable.name]:>8.4f}  {variable.about}")
    lines += ["", "FIGURES OF THE LOOP, START -> END", f"{'figure':<18} {'bound':<18}" +
              "".join(f" {name:>19}" for name in corners)]
    for bound in found_bounds:
        cells = []
        for name in corners:
            if bound.applies(name):
                cells.append(f"{start.figures[name][bound.figure]:>8.4g} -> {chosen.figures[name][bound.figure]:<8.4g}")
            else:
                cells.append(f"{'':>19}")
        sign = "<=" if bound.sense == "max" else ">="
        lines.append(f"{bound.figure:<18} {sign + ' ' + format(bound.limit, 'g'):<18}" + " ".join([""] + cells))
    lines += ["", f"Energy per cycle against C V^2 of the load ({load_bound_text()}):"]
    for name in corners:
        lines.append(f"  {name:<8} start {start.figures[name]['energy_pj']:.3f} pJ "
                     f"({start.figures[name]['energy_pj'] / bound_cv2:.2f} x), end {chosen.figures[name]['energy_pj']:.3f} pJ "
                     f"({chosen.figures[name]['energy_pj'] / bound_cv2:.2f} x)")
    end, found = outcome.end, rows()
    lines += ["", "END CHECK, ON THE SCHEMATIC WITH THE CHOSEN SIZES AND THE WIRING",
              f"signoff judged every row of the benches {', '.join(END_BENCHES)} in this run, from the project's root:",
              f"  {' '.join(end.command)}",
              f"Its figures below are read from {spice.shown(end.folder / 'spec' / 'values.csv')}.",
              f"{'row':<18} {'limit':<12}" + "".join(f" {name:>10}" for name in corners)]
    for row in [row for names in END_ROWS.values() for row in names]:
        sense = "max" if "max" in found[row] else "min"
        lines.append(f"{row:<18} {('<= ' if sense == 'max' else '>= ') + format(found[row][sense], 'g'):<12}" +
                     "".join(f" {end.values[row][name]:>10.4g}" for name in corners))
    switched, least, greatest = sample_delays(end.samples)
    lines += ["", f"{LOW_VDD_ROW}: {switched} of {len(end.samples)} mismatch samples switch at {LOW_VDD:g} V, "
                  f"slower edge from {least:.2f} to {greatest:.2f} ns (seeds {min(end.samples)} to "
                  f"{max(end.samples)}, each sample's run.log)."]
    lines += ["", "SUPPLIES, THE CHOSEN SIZES: the delay chain's part is IN to the boosting switch's N2 at VDD/2",
              f"{'corner':<8} {'VDD':>5} {'switched':>9} {'to VNN (ns)':>12} {'chain':>7} {'share':>6} "
              f"{'to Gnd (ns)':>12} {'chain':>7} {'share':>6}"]
    for name in corners:
        for vdd in (LOW_VDD, STRETCH_VDD):
            figures = outcome.supplies[name][vdd]
            lines.append(f"{name:<8} {vdd:>5g} {int(figures['switched']):>9d} " + " ".join(
                share(figures[f"delay_to_{edge}_ns"], figures[f"chain_to_{edge}_ns"]) for edge in ("vnn", "gnd")))
    lines += ["", f"A delay of {NO_EDGE_NS:g} ns is an OUT edge that never came within the half-period."]
    return "\n".join(lines) + "\n"


def share(total, chain):
    if chain >= NO_EDGE_NS:
        return f"{'none':>12} {'none':>7} {'':>6}"
    if total >= NO_EDGE_NS:
        return f"{'none':>12} {chain:>7.2f} {'':>6}"
    return f"{total:>12.2f} {chain:>7.2f} {chain / total:>6.0%}"


def load_bound(limits=kit.LIMITS):
    """C V^2 of the load at the typical corner (pJ)."""
    corner = kit.corner("tt", limits)
    return corner.params["cload"] * corner.params["vnn"] ** 2 * 1e12


def load_bound_text():
    corner = kit.corner("tt")
    return (f"{corner.params['cload'] * 1e15:g} fF at {abs(corner.params['vnn']):g} V, "
            f"{load_bound():.3f} pJ")
