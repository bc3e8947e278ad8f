"""The refinement, the second step of the sizing (architecture, section "Sizing"; design review, R3, E2 and E8):
scipy.optimize over ngspice runs of the shifter as its latest extraction sees it, at the corners of the
specification and at the worst crossing at 1.3 V, until every bound of the loop holds, at the least energy per cycle
at tt. `hipnel.rounds` runs it in rounds with the layout drawn and checked after extraction by `signoff sim`."""

import concurrent.futures
import dataclasses
import math
import re
import time
from pathlib import Path

import numpy
import scipy.optimize

from . import ROOT, bootstrap, design, flat, kit, measure, ngspice, operating, sizing, spice, stress

CELL = design.SHIFTER
BUDGET = 100                # candidate points, at most
GRID = 0.01                 # um, the grid of every drawn size
TRANSIENT = ROOT / "benches" / "transient.sp"
POWERUP = ROOT / "benches" / "powerup.sp"

# DESIGN TARGETS OF THE LOOP AND DESIGN MARGINS AFTER EXTRACTION (architecture, section "Sizing")
DELAY_NS = 5.0
STATIC_NA = 20.0
PEAK_5V0_V = 5.2
FORWARD_V = 0.27            # junction_forward, every corner and crossing
SAMPLES_NS = 8.5            # the slowest of the 40 samples at 1.3 V, ss_cold
CROSSING_NS = 9.0           # the slower edge at the worst crossing at 1.3 V
ENERGY_PJ = 7.2             # energy per cycle, every corner
LOW_VDD = 1.3               # the 1.3 V point of low_vdd_switching, at its corner
STRETCH_VDD = 1.0           # the stretch row vdd_1v0_switching
# COBYQA's trust region on the unit cube of the variables: its first radius, and the radius at which it stops, about
# one grid step of the narrowest variable.
FIRST_RADIUS = 0.25
LAST_RADIUS = 0.005
NO_EDGE_NS = 50.0           # the transient bench's half-period: the delay of an OUT edge that never comes
LOW_VDD_ROW = "low_vdd_switching"
# The stress bench starts each edge from BOOT and N1 at leaked levels as well, which forward-biased the junctions
# further than the loop's transient did on the schematic: 0.271 V against 0.229 V at ss_cold for the first cut, and
# 0.322 V against 0.300 V at ff_hot for the first search. On the extraction of the switch with its deep n-well on VSS
# and its tracks apart (doc/junction_trials.md, trial 7), the loop's transient read 0.245 V at ss_cold and 0.250 V at
# ff_hot against 0.246 V and 0.249 V from the stress bench on a layout of the same floorplan (trial 3); a first
# refinement run from there with a margin of 0.05 V found no point within its bounds in 75 points, before it was
# stopped, and the forward bias at ss_cold (0.2446 V) was the least margin of 38 of them. The loop holds its transient's
# forward bias this far inside the design margin, and the round's check after extraction holds the stress bench to the
# margin itself; the power-up peak of N1 runs in the loop.
FORWARD_MARGIN_V = 0.01
# The loop runs the 1.3 V point at ss_cold without mismatch. The 40 samples of the sign-off at a1d4691 spread their
# slower edge from 8.69 to 10.87 ns, and the design review (E4) gives their delay to VSS a mean of 9.55 ns, so the
# slowest lay about 1.3 ns above the mean; the loop holds the nominal edge 1.2 ns inside the margin on the slowest.
SPREAD_NS = 1.2


class RefineError(Exception):
    pass


class BudgetSpent(Exception):
    pass


# VARIABLES
@dataclasses.dataclass(frozen=True)
class Variable:
    """One variable of the search and the sizes that follow from it. A 'ratio' multiplies the width of the
    reference device of the same cell, a 'scale' multiplies the first cut's width, a 'side' is a capacitor's side,
    a 'strength' divides the first cut's length, and a 'load' is the width of a device that is left out below the
    kit's least width (N2_LOAD gives its model and length)."""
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
        if self.kind == "load":
            return found[self.devices[0]].w if self.devices[0] in found else 0.0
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
        """The devices of its cell that this variable sizes, at the value, on the grid; None for a load that is
        left out."""
        self.check(value)
        found = cells[self.cell]
        moved = {}
        if self.kind == "load":
            model, length = N2_LOAD
            width = snap(value)
            return {self.devices[0]: design.Device(self.devices[0], model, width, length)
                    if width >= LEAST_WIDTH else None}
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


# N2's load: a thin-oxide NMOS whose gate is N2 and whose diffusions and bulk are on VSS, 2 um long as in the trial of
# the architecture's section "Bootstrapping switch" (4 / 2 um), drawn above the channel where the table has it
N2_LOAD = ("nfet_01v8", 2.0)
LEAST_WIDTH = 0.42


# The bounds keep every device within what the layout draws: widths from the kit's least (0.42 um) to 8 um, Cboost
# from 6 to 12 um a side, the chain's lengths from 0.38 to 1.33 um, the third PMOS from 0.42 to 2.52 um, N2's load
# up to 6 um wide (drawn, DRC and LVS clean at 4 and 6 um, in a build of this floorplan).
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
    # The bottom plate reaches up to N2's track, the channel's top one, only from a side of 9 um.
    Variable("cboost_side", "Cboost's side (um)", 9.0, 12.0, bootstrap.CELL, ("cboost",), "side"),
    Variable("chain_strength", "the delay chain's second inverter, first-cut length over length", 0.75, 2.0,
             bootstrap.CELL, ("inv2p", "inv2n"), "strength"),
    # The third inverter's PMOS charges N2, and with it Cboost, after a hold (design review, E5).
    Variable("inv3p_scale", "the delay chain's third PMOS width over its first cut", 0.5, 5.0, bootstrap.CELL,
             ("inv3p",), "scale"),
    # A load on N2 holds N2, and with it N1, down while VDD ramps, and costs energy and delay (design review, E6).
    Variable("n2_load", "width (um) of N2's MOS capacitor to VSS, none below 0.42", 0.0, 6.0, bootstrap.CELL,
             ("cn2",), "load"),
)


def cells_of(table):
    return {cell: design.devices(cell, table) for cell in spice.CELLS}


def sized(values, cells, variables=VARIABLES):
    """The cells with every variable's devices at its value ({name: value}), a load left out below its least
    width."""
    moved = {cell: dict(found) for cell, found in cells.items()}
    for variable in variables:
        for name, device in variable.apply(values[variable.name], cells).items():
            if device is None:
                moved[variable.cell].pop(name, None)
            else:
                moved[variable.cell][name] = device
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


def bounds(limits=kit.LIMITS, crossing=None):
    """The bounds of the loop: the design targets and the rows that the transient bench also gives, at the
    specification's corners; the design margins after extraction on the forward bias and the power-up peak of N1
    at every corner and at the crossing; the 1.3 V point at the low supply row's corner; switching and the slower edge
    at the crossing (a name), where one is given."""
    found = rows(limits)
    low_corners = tuple(found.get(LOW_VDD_ROW, {}).get("corners", ()))
    if not low_corners:
        raise RefineError(f"the specification names no corner for {LOW_VDD_ROW}")
    limit(found, "junction_forward")
    try:
        spec = tuple(corner.name for corner in kit.corners(limits))
    except kit.KitError as error:
        raise RefineError(str(error)) from None
    found_bounds = (
        Bound("delay_to_vnn_ns", "max", DELAY_NS, "design target", spec),
        Bound("delay_to_gnd_ns", "max", DELAY_NS, "design target", spec),
        Bound("energy_pj", "max", ENERGY_PJ, "design margin", spec),
        Bound("ivnn_out_vnn_na", "max", STATIC_NA, "design target", spec),
        Bound("ivnn_out_gnd_na", "max", STATIC_NA, "design target", spec),
        Bound("peak_5v0_v", "max", PEAK_5V0_V, "design target", spec),
        Bound("peak_1v8_v", "max", limit(found, "stress_1v8"), "row stress_1v8", spec),
        Bound("boot_low_v", "max", bootstrap.TARGET_V1, "Cboost's target", spec),
        Bound("forward_bias_v", "max", FORWARD_V - FORWARD_MARGIN_V,
              "margin on junction_forward, less the leaked levels' part"),
        Bound("powerup_n1_v", "max", FORWARD_V, "margin on junction_forward"),
        Bound("switched", "min", 1, "rows out_vnn_level and out_gnd_level", flag=True),
        Bound("low_vdd_switched", "min", 1, f"row {LOW_VDD_ROW}", low_corners, flag=True),
        Bound("low_vdd_delay_ns", "max", SAMPLES_NS - SPREAD_NS, "margin on the slowest sample, less their spread",
              low_corners),
    )
    if crossing:
        found_bounds += (Bound("slower_ns", "max", CROSSING_NS, "margin at the worst crossing", (crossing,)),)
    return found_bounds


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


def loop_netlist(netlist, extractions):
    """The schematic netlist with the shifter made flat under the extraction's net names, and each extracted cell's
    capacitors ({cell: extracted netlist text}) between the nets that they join."""
    text = flat.flatten(netlist, CELL)
    for cell, extraction in extractions.items():
        text = flat.carry(text, extraction, cell)
    return text


def extractions_of(folder=flat.EXTRACTED, cells=spice.CELLS):
    """The extracted netlists of the cells that `signoff extract` left in a folder, as {cell: text}."""
    found = {}
    for cell in cells:
        path = flat.extracted(cell, folder)
        try:
            found[cell] = path.read_text()
        except OSError as error:
            raise RefineError(f"{path}: {error.strerror or error}; `signoff extract` writes it") from None
    return found


# The power-up bench's two copies of the shifter, and the switches whose N1 is watched in each
POWERUP_COPIES = {"xlow": "powerup_in_low_v", "xhigh": "powerup_in_high_v"}
SWITCHES = ("xboot1", "xboot2")


def powerup_circuit(path=POWERUP):
    """The power-up bench's title, its circuit without its measures, and its .tran arguments."""
    text = Path(path).read_text()
    title, body = text.split("\n", 1)
    tran = TRAN.search(body)
    circuit = "".join(line + "\n" for line in body.splitlines()
                      if not line.strip().lower().startswith((".meas", ".tran")) and line.strip().lower() != ".end")
    missing = [copy for copy in POWERUP_COPIES if not re.search(rf"^{copy}\s", circuit, re.M | re.I)]
    if not tran or missing:
        raise RefineError(f"{path}: no .tran line" if not tran else f"{path}: no copy {', '.join(missing)}")
    return title, circuit, tran.group(1)


def powerup_figures(raw):
    """The highest level of either switch's N1 in each copy of the power-up run, and the higher of the two (V)."""
    names = {copy: [f"v({copy}.{switch}_n1)" for switch in SWITCHES] for copy in POWERUP_COPIES}
    traces = measure.read(raw, [name for found in names.values() for name in found] + ["v(vss)"])
    figures = {figure: max(float((traces[name] - traces["v(vss)"]).max()) for name in names[copy])
               for copy, figure in POWERUP_COPIES.items()}
    figures["powerup_n1_v"] = max(figures.values())
    return figures


def device_names(cells):
    return {(cell, name) for cell, found in cells.items() for name in found}


class Worker:
    """One corner, in its own folder, with two ngspice processes: one holds the shifter on the transient bench's
    circuit with every size and IN's timing as a parameter, beside the bootstrap bench's switch and load; the other
    holds the power-up bench's circuit. Both carry the loop's netlist (loop_netlist). Each candidate moves the sizes
    with alterparam and reset and runs the transient bench, the settling run of the static bench where asked, the
    low supply point where asked, and the power-up ramp."""

    def __init__(self, corner, folder, cells, table=design.TABLE, extractions=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.table, self.extractions = table, extractions or {}
        self.runs = self.loads = 0
        self.held = {}
        self.load(cells)

    def load(self, cells):
        """Both decks written for the cells' devices and loaded, each in a new ngspice process."""
        for session in self.held:
            session.close()
        netlist, self.values = spice.parametric(cells, self.table)
        netlist = loop_netlist(netlist, self.extractions)
        load = spice.load_line(pullup=spice.standing(cells)[CELL]["pullup"])
        copy = bootstrap_copy(spice.render("bootstrap.sp.j2", bootstrap.CELL, self.table,
                                           devices=cells[bootstrap.CELL], load_line=load))
        title, circuit, self.timing, self.arguments, edge = transient_circuit()
        self.settling = {"in_delay": "100n", "in_width": f"{operating.HIGH_UNTIL - 100e-9 - edge:.6g}",
                         "in_period": "10u"}
        header, cells_file = self.folder.resolve() / "header.spice", self.folder.resolve() / "cells.spice"
        header.write_text(ngspice.header(self.corner))
        cells_file.write_text(netlist)
        parameters = " ".join(f"{name}={value}" for name, value in self.timing.items())
        sizes = "\n".join(f".param {name}={value:.6g}" for name, value in self.values.items())
        (self.folder / "refine.sp").write_text(
            f"{title} (refinement at {self.corner.name}; IN's timing and every size are parameters)\n"
            f".include {header}\n.param {parameters}\n{sizes}\n.include {cells_file}\n{circuit}"
            f"* THE BOOTSTRAP BENCH'S SWITCH AND LOAD\n{copy}.end\n")
        ramp_title, ramp, self.ramp_arguments = powerup_circuit()
        (self.folder / "powerup.sp").write_text(
            f"{ramp_title} (refinement at {self.corner.name}; every size is a parameter)\n"
            f".include {header}\n{sizes}\n.include {cells_file}\n{ramp}.end\n")
        self.devices = stress.flatten(netlist, CELL, "xdut", PORTS)
        self.present = device_names(cells)
        self.held = {}
        self.session = self.start("refine.sp")
        self.ramp = self.start("powerup.sp")
        self.loads += 2

    def start(self, deck):
        session = ngspice.Session(self.folder / Path(deck).stem)
        self.held[session] = dict(self.values)
        session.send([f"source {self.folder.resolve() / deck}"])
        return session

    def move(self, session, cells):
        """The alterparam commands that take one process's deck from its present sizes to the cells'."""
        values = spice.sizes(cells)
        changed = [f"alterparam {name}={value:.6g}" for name, value in values.items()
                   if self.held[session].get(name) != value]
        self.held[session] = values
        return changed

    def run(self, name, vdd, timing, arguments, cells=None, session=None):
        """One transient of a deck at a supply and IN's timing, with the sizes moved to the cells' where given."""
        self.runs += 1
        session = session or self.session
        steps = [*(self.move(session, cells) if cells else []), f"alterparam vdd={vdd:g}",
                 *(f"alterparam {key}={value}" for key, value in timing.items()),
                 "reset", f"tran {arguments}", f"write {name}.raw", "destroy all"]
        session.send(steps)
        return session.folder / f"{name}.raw"

    def transient(self, name, vdd, cells=None):
        raw = self.run(name, vdd, self.timing, self.arguments, cells)
        return transient_figures(raw, self.devices)

    def evaluate(self, cells, low_vdd=False, static=True):
        """Every figure of the loop at this corner for one candidate; the decks are loaded again where the
        candidate adds or leaves out a device."""
        if device_names(cells) != self.present:
            self.load(cells)
        figures = self.transient("transient", self.corner.vdd, cells)
        figures["slower_ns"] = max(figures["delay_to_vnn_ns"], figures["delay_to_gnd_ns"])
        if static:
            settle = self.run("settle", self.corner.vdd, self.settling, f"1n {operating.LOW_UNTIL:g} 0 5n")
            figures.update(static_figures(settle))
        if low_vdd:
            at = self.transient("low_vdd", LOW_VDD)
            figures["low_vdd_switched"] = at["switched"]
            figures["low_vdd_delay_ns"] = max(at["delay_to_vnn_ns"], at["delay_to_gnd_ns"])
        figures.update(powerup_figures(self.run("powerup", self.corner.vdd, {}, self.ramp_arguments, cells,
                                                self.ramp)))
        return figures

    def supply(self, vdd, cells):
        """The transient bench's figures at another supply, with the delay chain's part of each delay."""
        return self.transient(f"vdd_{vdd:g}", vdd, cells)

    def close(self):
        for session in self.held:
            session.close()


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
                              (traces[f"v(xdut.xboot{1 if edge == 'rise' else 2}_n2)"], half_vdd, "fall"), number)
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
    stops once the budget of points is spent or COBYQA ends. Returns (every candidate, the chosen one): the feasible
    one of least objective, or where none is feasible the nearest, whose `feasible` is then false."""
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
    return candidates, best(candidates) or nearest(candidates)


def nearest(candidates):
    """The candidate that misses fewest of its flags (a point that stops switching is never nearer than one that
    switches), then whose least margin is greatest, the earlier of two equal ones."""
    def missed_flags(candidate):
        return sum(1 for (_, figure), margin in candidate.margins.items() if figure in candidate.flags and margin < 0)
    return max(candidates, key=lambda candidate: (-missed_flags(candidate), candidate.worst[1], -candidate.number))


# THE LOOP
@dataclasses.dataclass
class Outcome:
    candidates: list
    chosen: Candidate       # feasible where any candidate was
    start: Candidate
    supplies: dict          # corner: {vdd: figures}
    runs: int               # transients in the corners' ngspice processes
    loads: int
    seconds: float
    budget: int
    corners: list           # the kit.Corner of each worker


def crossing_corner(crossing, params):
    """A corner of the kit for a crossing (hipnel.crossings.Crossing), at its supply."""
    return kit.Corner(crossing.name, crossing.process, crossing.vdd, crossing.temp, crossing.passives, dict(params))


def loop(cells, table, extractions, corners, folder, budget=BUDGET, crossing=None, supplies=True, log=print,
         limits=kit.LIMITS):
    """The search from the given cells ({cell: {name: Device}}, drawn in the device table given) on the loop's
    netlist with the extractions, one worker for each corner; the crossing, a name among the corners, runs without
    the static and low supply runs. With supplies, the chosen sizes then run at 1.3 V and 1.0 V at every corner of
    the specification. Returns the Outcome."""
    began = time.monotonic()
    names = [corner.name for corner in corners]
    found_bounds = bounds(limits, crossing)
    starts(cells)   # a start outside the bounds fails here, before any ngspice starts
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
    workers = []
    try:
        workers += [Worker(corner, folder / corner.name, cells, table, extractions) for corner in corners]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(workers)) as pool:
            def evaluate(moved):
                runs = {worker.corner.name: pool.submit(worker.evaluate, moved, worker.corner.name in low_corners,
                                                        worker.corner.name != crossing)
                        for worker in workers}
                figures = {}
                for name, run in runs.items():
                    try:
                        figures[name] = run.result()
                    except (ngspice.SimulationError, measure.MeasureError, stress.StressError) as error:
                        raise RefineError(f"{name}: {error}") from None
                return figures

            objective = "tt" if "tt" in names else names[0]
            candidates, chosen = search(evaluate, cells, budget, names, found_bounds, objective, log=note)
            found_supplies = {}
            if supplies:
                for vdd in (LOW_VDD, STRETCH_VDD):
                    runs = {worker.corner.name: pool.submit(worker.supply, vdd, chosen.cells) for worker in workers
                            if worker.corner.name != crossing}
                    for name, run in runs.items():
                        found_supplies.setdefault(name, {})[vdd] = run.result()
    finally:
        for worker in workers:
            worker.close()
        kept.close()
    return Outcome(candidates, chosen, candidates[0], found_supplies, sum(w.runs for w in workers),
                   sum(w.loads for w in workers), time.monotonic() - began, budget, list(corners))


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
