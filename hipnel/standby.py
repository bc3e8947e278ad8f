import dataclasses
from pathlib import Path

from . import ngspice

US = 1e-6
NS = 1e-9

# SEQUENCE (s)
# Every copy starts from 0 V and powers up, VDD first and then VNN at its own ramp. After a normal-mode toggle of
# IN the pump stops, VNN is discharged through 10 kOhm and then held through 1 MOhm. The hold outlasts the
# reservoir's 100 us time constant several times, so VNN reaches the level that leakage sets. OUT is pushed once
# in each state of IN, and VNN then ramps back.
VDD_RAMP = 1 * US
PUMP_START = 2 * US
TOGGLE = 106 * US           # normal-mode toggle pair, after the slowest power-up
TOGGLE_WIDTH = 1 * US
STANDBY = 110 * US          # pump stops, 10 kOhm discharge
HOLD = 120 * US             # 1 MOhm hold
FIRST_PUSH = 520 * US
CHANGE = 522 * US           # IN toggles in the copies with a change
SECOND_PUSH = 525 * US
CHANGE_BACK = 528 * US
RESTART = 530 * US
PUSH_WIDTH = 1 * US
SETTLED = 1 * US            # restart_in_high is read this long after VNN's ramp ends
WATCHED = 2 * US            # restart_in_low watches this long after it
EDGE = 0.1 * NS
RAMPS = (1 * US, 100 * US)

# RESERVOIR AND DISCHARGE (ohm, F)
PUMP_RESISTANCE = 10
RESERVOIR = 100e-12
DISCHARGE = 10e3
HOLD_RESISTANCE = 1e6
PUSH_CURRENT = 1e-6

# Fast phases are paced at 10 ns, the rest run at the bench's maximum step.
PACE = 10 * NS
MAXIMUM_STEP = 500 * NS


@dataclasses.dataclass(frozen=True)
class Case:
    high: bool              # IN held high, else low
    ramp: float             # VNN ramp at power-up and at restart (s)
    change: bool            # IN toggles and comes back inside standby

    @property
    def name(self):
        return f"{'high' if self.high else 'low'}_{self.ramp / US:g}u" + ("_change" if self.change else "")

    @property
    def powered(self):
        """When VNN has finished its first ramp."""
        return PUMP_START + self.ramp

    @property
    def restarted(self):
        return RESTART + self.ramp

    def pushes(self):
        """(start, IN high during the push) of each push of OUT."""
        found = [(FIRST_PUSH, self.high)]
        if self.change:
            found.append((SECOND_PUSH, not self.high))
        return found


CASES = tuple(Case(high, ramp, change) for high in (False, True) for ramp in RAMPS for change in (False, True))
STOP = RESTART + max(RAMPS) + WATCHED


def time(value):
    """A PWL time in ns, exact to the picosecond."""
    return f"{value / NS:.3f}n"


def pwl(points):
    times = [at for at, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"PWL times do not increase: {times}")
    return "pwl(" + " ".join(f"{time(at)} {value}" for at, value in points) + ")"


def switched(points, at, before, after):
    """Adds a step from `before` to `after` at `at`, with the bench's edge."""
    points += [(at, before), (at + EDGE, after)]


def input_points(case):
    held, other = ("{vdd}", "0") if case.high else ("0", "{vdd}")
    points = [(0, "0"), (VDD_RAMP, held)]
    switched(points, TOGGLE, held, other)
    switched(points, TOGGLE + TOGGLE_WIDTH, other, held)
    if case.change:
        switched(points, CHANGE, held, other)
        switched(points, CHANGE_BACK, other, held)
    return pwl(points)


def pump_points(case):
    """The pump source, which the pump switch connects in normal mode; it starts from 0 V at each ramp."""
    points = [(0, "0"), (PUMP_START, "0"), (case.powered, "{vnn}")]
    switched(points, STANDBY, "{vnn}", "0")
    points += [(RESTART, "0"), (case.restarted, "{vnn}")]
    return pwl(points)


def push_points(case):
    points = [(0, "0")]
    for start, _ in case.pushes():
        switched(points, start, "0", f"{PUSH_CURRENT:g}")
        switched(points, start + PUSH_WIDTH, f"{PUSH_CURRENT:g}", "0")
    return pwl(points)


def control_points(on, off, initially):
    """A switch control that is 1 from `on` to `off`; `initially` starts it on at 0 V."""
    points = [(0, "1" if initially else "0")]
    if not initially:
        switched(points, on, "0", "1")
    switched(points, off, "1", "0")
    return points


def pacer():
    """Breakpoints every PACE through each fast phase, which bound the step there."""
    windows = [(0, PUMP_START + min(RAMPS) + WATCHED), (TOGGLE, TOGGLE + TOGGLE_WIDTH + 1 * US),
               (STANDBY, STANDBY + 1 * US), (CHANGE, CHANGE + 1 * US), (CHANGE_BACK, CHANGE_BACK + 1 * US),
               (RESTART, RESTART + min(RAMPS) + WATCHED)]
    for start, _ in Case(False, min(RAMPS), True).pushes():
        windows.append((start, start + PUSH_WIDTH + 100 * NS))
    marks = sorted({round(start + index * PACE, 12) for start, end in windows
                    for index in range(int(round((end - start) / PACE)) + 1)})
    return pwl([(at, "0") for at in marks])


def measures(case):
    """The .meas lines of one copy and the values they give, by figure."""
    name, out, vnn = case.name, f"v(out_{case.name})", f"v(vnn_{case.name})"
    lines, figures = [], {"error_in_low_mv": [], "error_in_high_mv": [], "restart_in_low_mv": [],
                          "restart_in_high_mv": []}
    for index, (start, high) in enumerate(case.pushes(), 1):
        lines.append(f"meas tran push_{name}_{index} find {out} at={time(start + PUSH_WIDTH)}")
        figures["error_in_high_mv" if high else "error_in_low_mv"].append(f"abs(push_{name}_{index})")
    for phase, start, ends in (("up", 0, case.powered), ("restart", RESTART, case.restarted)):
        label = f"{phase}_{name}"
        if case.high:
            lines += [f"meas tran {label}_out find {out} at={time(ends + SETTLED)}",
                      f"meas tran {label}_vnn find {vnn} at={time(ends + SETTLED)}"]
            figures["restart_in_high_mv"].append(f"abs({label}_out - {label}_vnn)")
        else:
            lines += [f"meas tran {label}_top max {out} from={time(start)} to={time(ends + WATCHED)}",
                      f"meas tran {label}_bottom min {out} from={time(start)} to={time(ends + WATCHED)}"]
            figures["restart_in_low_mv"] += [f"abs({label}_top)", f"abs({label}_bottom)"]
    return lines, figures


def bench():
    """What the standby bench's template needs."""
    copies, lines = [], []
    figures = {}
    for case in CASES:
        copies.append({"name": case.name, "input": input_points(case), "pump": pump_points(case),
                       "push": push_points(case)})
        found, values = measures(case)
        lines += found
        for figure, expressions in values.items():
            figures.setdefault(figure, []).extend(expressions)
    return {"copies": copies, "measures": lines, "figures": figures, "pacer": pacer(),
            "vdd_ramp": pwl([(0, "0"), (VDD_RAMP, "{vdd}")]),
            "pump_on": pwl(control_points(0, STANDBY, True) + [(RESTART, "0"), (RESTART + EDGE, "1")]),
            "discharge_on": pwl(control_points(STANDBY, HOLD, False)),
            "hold_on": pwl(control_points(HOLD, RESTART, False)),
            "pump_resistance": f"{PUMP_RESISTANCE:g}", "discharge": f"{DISCHARGE:g}",
            "hold_resistance": f"{HOLD_RESISTANCE:g}", "reservoir": f"{RESERVOIR:g}",
            "stop": time(STOP), "maximum_step": time(MAXIMUM_STEP)}


# LARGEST HOLD RESISTANCE
# A hold of many megohms takes milliseconds to settle against the reservoir, so each point starts from the
# standby operating point, where VNN sits at the level that leakage sets through the hold, and then pushes OUT.
HOLD_DECK = """* standby hold: hipnel_nls in standby from its operating point, OUT pushed, over hold resistances
{header}
{cells}
vsupply vdd 0 {vdd:g}
vground vss 0 0
vinhigh inhigh 0 {vdd:g}
vinlow inlow 0 0
xhigh inhigh outhigh vdd vnnhigh vss hipnel_nls
xlow inlow outlow vdd vnnlow vss hipnel_nls
couthigh outhigh vss {cload:g}
coutlow outlow vss {cload:g}
creservoirhigh vnnhigh 0 {reservoir:g}
creservoirlow vnnlow 0 {reservoir:g}
rholdhigh vnnhigh 0 {first:g}
rholdlow vnnlow 0 {first:g}
ipushhigh vss outhigh pwl(0 0 1u 0 1.0001u {push:g} 2u {push:g} 2.0001u 0)
ipushlow vss outlow pwl(0 0 1u 0 1.0001u {push:g} 2u {push:g} 2.0001u 0)
.option method=gear
.control
foreach resistance {resistances}
  alter rholdhigh $resistance
  alter rholdlow $resistance
  tran 1n 2u 0 10n
  meas tran vnn_before find v(vnnhigh) at=1u
  meas tran high_end find v(outhigh) at=2u
  meas tran low_end find v(outlow) at=2u
  echo "hold $resistance $&vnn_before $&high_end $&low_end"
  destroy all
end
.endc
.end
"""
HOLD_DECADES = (6, 11)      # 1 MOhm to 100 GOhm
HOLD_STEPS = 10             # points per decade
HOLD_LIMIT_MV = 50          # the standby rows' limit


def hold_resistances():
    first, last = HOLD_DECADES
    return [float(f"{10 ** (first + index / HOLD_STEPS):.3g}") for index in range((last - first) * HOLD_STEPS + 1)]


def hold_deck(corner, cells):
    resistances = hold_resistances()
    return HOLD_DECK.format(header=ngspice.header(corner), cells=cells, vdd=corner.vdd, cload=corner.params["cload"],
                            reservoir=RESERVOIR, first=resistances[0], push=PUSH_CURRENT,
                            resistances=" ".join(f"{value:g}" for value in resistances))


def hold_points(log):
    """(resistance, VNN before the push, OUT at the end of the push with IN high, with IN low), in volts, from
    the hold deck's log."""
    points = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["hold"]:
            try:
                points.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise ValueError(f"unparsed line of the hold run: {line!r}") from None
            if len(points[-1]) != 4:
                raise ValueError(f"unparsed line of the hold run: {line!r}")
    return points


def largest_hold(points, limit_mv=HOLD_LIMIT_MV):
    """The largest resistance below which every point keeps OUT within the limit in both states, or None."""
    if not points:
        raise ValueError("the hold run gave no point")
    found = None
    for resistance, _, high, low in sorted(points):
        if max(abs(high), abs(low)) * 1000 > limit_mv:
            break
        found = resistance
    return found


def hold_report(corners, cells, folder):
    """The largest hold resistance at each corner, with the points around it, as the text of the hold report."""
    lines = ["Standby hold: the largest resistance through which the stopped pump may hold VNN, written by `hipnel hold`.",
             "",
             f"Each point starts the shifter in standby from its operating point, VNN on its {RESERVOIR * 1e12:g} pF "
             f"reservoir and held to VSS",
             f"through R, and pushes OUT with {PUSH_CURRENT * 1e6:g} uA for {PUSH_WIDTH * 1e6:g} us. Both standby rows "
             f"hold OUT within {HOLD_LIMIT_MV} mV of VSS.", ""]
    found = {}
    for corner in corners:
        ngspice.run(hold_deck(corner, cells), Path(folder) / corner.name, "hold")
        points = hold_points((Path(folder) / corner.name / "hold.log").read_text())
        largest = largest_hold(points)
        found[corner.name] = largest
        lines += [f"{corner.name}:", "", f"{'R (MOhm)':>10} {'VNN (mV)':>9} {'IN high (mV)':>13} {'IN low (mV)':>12}"]
        for resistance, vnn, high, low in points[::HOLD_STEPS // 2]:
            lines.append(f"{resistance / 1e6:>10.4g} {vnn * 1e3:>9.3f} {high * 1e3:>13.3f} {low * 1e3:>12.3f}")
        last = max(resistance for resistance, *_ in points)
        lines += ["", f"Largest: {'none' if largest is None else f'{largest / 1e6:.4g} MOhm'}"
                      + (" (every point of the sweep holds)" if largest == last else ""), ""]
    holding = [value for value in found.values() if value is not None]
    least = min(holding) if len(holding) == len(found) else None
    lines.append(f"Requirement on the pump: hold VNN to VSS through at most "
                 f"{'no resistance' if least is None else f'{least / 1e6:.4g} MOhm'} in standby.")
    return "\n".join(lines) + "\n"
