import dataclasses
import math
import tempfile
from pathlib import Path

import numpy
import scipy.optimize

from . import design, kit, ngspice, spice

CELL = "hipnel_bootsw"
TARGET_V1 = -1.25           # BOOT low level at the worst corner
RAMP_STEPS = 40             # points of the load's charge curve
RAMP_TOP, RAMP_BOTTOM = 0.4, -2.0


class BootstrapError(Exception):
    pass


# JUNCTION CHARGE
def depletion_charge(capacitance, built_in, grading, reverse):
    """Charge taken up by a depletion capacitance from 0 V to a reverse bias (C, F, V)."""
    if reverse <= -built_in:
        raise BootstrapError(f"a reverse bias of {reverse:.3g} V is past the built-in {built_in:.3g} V")
    return capacitance * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)


def junction_charge(junction, area, perimeter, temp, reverse):
    cj, cjsw, pb, php = junction.at(temp)
    return (depletion_charge(cj * area, pb, junction.mj.value, reverse)
            + depletion_charge(cjsw * perimeter, php, junction.mjsw.value, reverse))


def cppw(junction, area, perimeter, temp, dnw, n1_from, n1_to):
    """The island junction's charge over N1's swing, as a capacitance (F), with the deep n-well at dnw (V)."""
    if n1_from == n1_to:
        raise BootstrapError("N1 does not move, so Cppw is undefined")
    charge = (junction_charge(junction, area, perimeter, temp, dnw - n1_to)
              - junction_charge(junction, area, perimeter, temp, dnw - n1_from))
    return charge / (n1_from - n1_to)


# LOAD CHARGE
LOAD_DECK = """* charge on the joined BOOT and N1 node, Cboost and the island junction left out
{header}
vsupply vdd 0 {vdd:g}
vground vss 0 0
vinput in 0 {vdd:g}
vjoined drive 0 pwl(0 {top:g} {ramp:g} {bottom:g})
vsense drive joined 0
{lines}
.tran {step:g} {ramp:g}
.control
run
{measures}
.endc
.end
"""


def load_deck(corner, devices, load, vdd):
    """Everything on BOOT once MN1 has joined it to N1: the pull-up's gate, MP2's drain with node X behind it,
    MN1's channel and MN2's gate and source, ramped together from above VB0 to below V1."""
    fet = spice.instance_lines({**devices, "pullup": load} if isinstance(load, design.Device) else devices)["fet"]
    pullup = fet("pullup", "vdd", "joined", "vdd", "vdd") if isinstance(load, design.Device) else (
        f"CPULLUP joined vdd {float(load):g}")
    lines = [pullup, fet("mp1", "x", "in", "vdd", "vdd"), fet("mp2", "joined", "vss", "x", "vdd"),
             fet("mn1", "joined", "in", "joined", "joined"), fet("mn2", "joined", "joined", "vss", "joined")]
    ramp = 20e-9
    times = numpy.linspace(0, ramp, RAMP_STEPS + 1)[1:]
    measures = [f"meas tran charge{index} integ i(vsense) from=0 to={time:.6g}" for index, time in enumerate(times)]
    return LOAD_DECK.format(header=ngspice.header(corner, vdd), vdd=vdd, top=RAMP_TOP, bottom=RAMP_BOTTOM, ramp=ramp,
                            step=ramp / 2000, lines="\n".join(lines), measures="\n".join(measures))


@dataclasses.dataclass(frozen=True)
class ChargeCurve:
    """Charge drawn into the load (C) against its voltage (V), from RAMP_TOP downwards."""
    volts: numpy.ndarray
    charge: numpy.ndarray

    def between(self, start, end):
        if not (RAMP_BOTTOM <= end <= RAMP_TOP and RAMP_BOTTOM <= start <= RAMP_TOP):
            raise BootstrapError(f"{start:.3g} V to {end:.3g} V lies outside the load's charge curve")
        if start == end:
            raise BootstrapError("BOOT does not move, so Cload is undefined")
        order = numpy.argsort(self.volts)
        return (numpy.interp(end, self.volts[order], self.charge[order])
                - numpy.interp(start, self.volts[order], self.charge[order])) / (end - start)


def load_curve(corner, devices, load, vdd, folder):
    values = ngspice.run(load_deck(corner, devices, load, vdd), folder, "load")
    try:
        charge = [values[f"charge{index}"] for index in range(RAMP_STEPS)]
    except KeyError as error:
        raise BootstrapError(f"{folder}/load.log: the measure {error.args[0]} is missing") from None
    volts = numpy.linspace(RAMP_TOP, RAMP_BOTTOM, RAMP_STEPS + 1)
    # The sense source carries current from the drive into the node, so the charge is taken into the load.
    return ChargeCurve(volts, numpy.array([0.0, *charge]))


# EQUATION (1)
def equation(cboost, cppw_value, cload, vdd, vb0=0.0, vn1=0.0):
    """V1 with BOOT at VB0 and N1 at VN1 when N2 starts to fall:
    (Cload VB0 + (Cboost + Cppw) VN1 - Cboost VDD) / (Cboost + Cppw + Cload), which is equation (1) when both
    start at VSS."""
    if cboost <= 0 or cppw_value < 0 or cload < 0:
        raise BootstrapError(f"capacitances must be positive: Cboost {cboost}, Cppw {cppw_value}, Cload {cload}")
    return (cload * vb0 + (cboost + cppw_value) * vn1 - cboost * vdd) / (cboost + cppw_value + cload)


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner: str
    vdd: float
    temp: float
    vb0: float
    vn1: float
    v1: float
    cboost: float
    cppw: float
    cload: float
    area: float
    perimeter: float
    sources: tuple

    def line(self):
        return (f"{self.corner}: V1 {self.v1:.4f} V, Cboost {self.cboost * 1e15:.2f} fF, Cppw {self.cppw * 1e15:.2f} fF, "
                f"Cload {self.cload * 1e15:.2f} fF, VB0 {self.vb0:.3f} V, VN1 {self.vn1:.3f} V")


def predict(corner, table=design.TABLE, vb0=0.0, vn1=0.0, vdd=None, temp=None, curve=None, folder=None,
            cboost_size=None, load=None, linear_cppw=None):
    """V1 at one corner, kept with the charge that BOOT (VB0) and N1 (VN1) hold when N2 starts to fall, solved
    with Cppw and Cload taken over the swing that V1 itself sets. The load is the table's pull-up unless a
    linear capacitance (F) is given, and Cppw is the island junction's unless a linear one is given."""
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    devices = design.devices(CELL, table)
    load = design.pullup(table) if load is None else load
    pwell_w, pwell_h = design.island(CELL, table)
    area, perimeter = pwell_w * pwell_h, 2 * (pwell_w + pwell_h)
    junction = kit.junction(corner.process)
    mim = kit.mim(corner.passives)
    if cboost_size is None:
        drawn = design.device(CELL, "cboost", table)
        cboost_size = (drawn.w, drawn.l)
    width, length = cboost_size
    cboost = mim.capacitance(width, length)
    if curve is None:
        with tempfile.TemporaryDirectory(prefix="hipnel-load-") as scratch:
            curve = load_curve(dataclasses.replace(corner, temp=temp), devices, load, vdd, Path(folder or scratch))

    dnw = design.deep_nwell_level(CELL, vdd)

    def island(v1):
        return cppw(junction, area, perimeter, temp, dnw, vn1, v1) if linear_cppw is None else linear_cppw

    def residual(v1):
        return v1 - equation(cboost, island(v1), curve.between(vb0, v1), vdd, vb0, vn1)

    low, high = RAMP_BOTTOM, min(vb0, vn1, 0.0) - 1e-6
    if residual(low) * residual(high) > 0:
        raise BootstrapError(f"{corner.name}: no V1 between {low} V and {high:.3g} V meets equation (1)")
    v1 = scipy.optimize.brentq(residual, low, high, xtol=1e-7)
    sources = tuple(value.source() for value in (*junction.values(), *mim.values()))
    return Prediction(corner.name, vdd, temp, vb0, vn1, v1, cboost, island(v1),
                      curve.between(vb0, v1), area, perimeter, sources)


def error_pct(predicted, simulated):
    """The prediction's distance from the simulated BOOT minimum, in percent of the latter."""
    if simulated >= 0:
        raise BootstrapError(f"BOOT's minimum of {simulated:.4g} V is no boost")
    return abs(predicted - simulated) / abs(simulated) * 100


def worst(predictions):
    """The prediction with the least boost (the highest V1)."""
    if not predictions:
        raise BootstrapError("no corner to choose from")
    return max(predictions, key=lambda prediction: prediction.v1)


def size_cboost(corners, table=design.TABLE, target=TARGET_V1, grid=0.01, vb0=0.0, vn1=0.0):
    """The square Cboost (side in um, on the grid) whose worst corner reaches the target V1 from the given
    starting levels of BOOT and N1."""
    devices = design.devices(CELL, table)
    load = design.pullup(table)
    curves = {}
    with tempfile.TemporaryDirectory(prefix="hipnel-size-") as scratch:
        for corner in corners:
            curves[corner.name] = load_curve(corner, devices, load, corner.vdd, Path(scratch) / corner.name)

    def reach(side):
        return worst([predict(corner, table, vb0, vn1, curve=curves[corner.name], cboost_size=(side, side))
                      for corner in corners]).v1 - target

    if reach(2.0) < 0 or reach(60.0) > 0:
        raise BootstrapError(f"no Cboost between 2 and 60 um on a side reaches {target} V")
    side = scipy.optimize.brentq(reach, 2.0, 60.0, xtol=1e-4)
    return math.ceil(side / grid - 1e-9) * grid, curves
