import math
import tempfile
from pathlib import Path

from . import bootstrap, design, kit, ngspice, placer, spice


class SizingError(Exception):
    pass


# FIRST CUT OF THE SWITCH (um)
# N2 follows IN through three inverters. It must fall only once BOOT has discharged below MN2's threshold, and it
# must rise early enough to lift N1 back towards VSS, which releases MN1 so that MP1 and MP2 can precharge BOOT,
# but slowly enough that BOOT stays ahead of N1. The first inverter and the second PMOS are short: the channel charge
# of a long first inverter, driven by a 100 ps edge of IN, kicked its drain 0.33 V below VSS after extraction (design
# review, E3). The third PMOS charges all of Cboost after a hold within a half-period at 1.3 V and sf, -40 C, and is
# not short, because a short one follows VDD's ramp at power-up and lifts N1 through Cboost (design review, E5 and E6).
# The wide third NMOS also holds N2, and with it N1, near VSS while VDD ramps up at power-up.
# MP1 is long enough that its leakage cannot lift a held BOOT and N1 towards forward bias, and small enough that
# IN's edge does not push node X above VDD through its gate.
SWITCH = {
    "mp1": ("pfet_01v8", 2.0, 0.25),
    "mp2": ("pfet_g5v0d10v5", 3.0, 0.5),
    "mn1": ("nfet_g5v0d10v5", 1.0, 0.5),
    "mn2": ("nfet_01v8", 2.0, 0.15),
    "inv1p": ("pfet_01v8", 0.42, 0.25),
    "inv1n": ("nfet_01v8", 0.42, 0.25),
    "inv2p": ("pfet_01v8", 0.42, 0.42),
    "inv2n": ("nfet_01v8", 0.42, 1.0),
    "inv3p": ("pfet_01v8", 0.84, 0.35),
    "inv3n": ("nfet_01v8", 4.0, 0.35),
}

# The island's drawn p-well is the least that holds MN1, MN2 and the p-tap ring, on this grid (um).
ISLAND_GRID = 0.05

# FIRST CUT OF THE STAGE AND THE DRIVER (um)
# The cascodes (MN3, MN4) are four times the pull-downs, so they do not limit the pull-down current. The keepers
# are short, because the gate of a long keeper couples one stage node's swing onto the other. Each stage node
# carries a 5 V NMOS capacitor to VNN, inverted while the node is high, so that the channel charge of its pull-up
# turning off cannot lift the node far above VDD and forward-bias the pull-up's drain. MN5 and MP3 are kept small
# because both conduct while stage1 ramps; they still move 200 fF by 3.3 V in about a nanosecond.
STAGE = {
    "invp": ("pfet_01v8", 1.0, 0.15),
    "invn": ("nfet_01v8", 0.5, 0.15),
    "cascode": ("nfet_g5v0d10v5", 2.0, 0.5),
    "pulldown": ("nfet_g5v0d10v5", 0.5, 0.5),
    "keeper": ("nfet_g5v0d10v5", 0.42, 2.0),
    "load": ("nfet_g5v0d10v5", 3.0, 1.5),
    "mn5": ("nfet_g5v0d10v5", 1.0, 0.5),
    "mp3": ("pfet_g5v0d10v5", 2.0, 0.5),
    "mn6": ("nfet_g5v0d10v5", 1.0, 0.5),
}

# The stage pull-up's model and length; its width comes from the drive ratio.
PULLUP = ("pfet_g5v0d10v5", 0.5)

# Pull-up current over pull-down current at the moment the stage flips, at the worst corner.
CONTENTION = 2.0
WIDTH_GRID = 0.05

# Cboost's side before it is sized; only the load's charge curve is taken with it.
CBOOST_START = 9.0

# Levels (V) that BOOT and N1 still hold when N2 starts to fall, above the largest seen in the switch's schematic
# runs with the kit junction on N1 and with linear capacitors (tests/test_v1.py: 0.10 V and 0.05 V). MN2 turns
# off as BOOT falls through its threshold, so neither reaches VSS, and Cboost is sized to boost from there.
BOOT_START = 0.18
N1_START = 0.08


def island():
    devices = {name: design.Device(name, model, w, l) for name, (model, w, l) in SWITCH.items()}
    return tuple(math.ceil(side / ISLAND_GRID - 1e-9) * ISLAND_GRID for side in placer.minimum_island(devices))


# DRIVE RATIO OF THE STAGE
DRIVE_DECK = """* drives of the stage as it flips: pull-up on a boosted gate against a pull-down on the cross-coupled gate
{header}
vsupply vdd 0 {vdd:g}
vneg vnn 0 {vnn:g}
vground vss 0 0
vboot boot 0 {v1:g}
vhalf half 0 0
* MN4 with its drain at VDD sets the cross-coupled gate, loaded by the other pull-down, which is off.
{cascode}
{pulldown_off}
* The pull-down that the pull-up must overcome, its gate and drain at that level.
ecopy copy 0 cross 0 1
vpulldown copy drain 0
{pulldown_on}
* The keeper on the same stage node, its gate on the other node at VDD, and a pull-up of 1 um, both drains at
* VSS, about half-way through the stage node's swing.
vkeeper half kdrain 0
{keeper}
vpullup half pdrain 0
{pullup}
.control
op
let cross_v = v(cross)
let pulldown_a = i(vpulldown)
let keeper_a = i(vkeeper)
let pullup_a = -i(vpullup)
print cross_v pulldown_a keeper_a pullup_a
.endc
.end
"""


def stage_drive(corner, folder, v1=bootstrap.TARGET_V1):
    """VTHN (V) of MN4 as it holds the cross-coupled gate, the current (A) that the pull-up must overcome (the
    pull-down at |VNN| minus VTHN and the keeper), and the pull-up's current per um (A/um) with BOOT at V1."""
    model, length = PULLUP
    devices = {name: design.Device(name, *STAGE[name]) for name in ("cascode", "pulldown", "keeper")}
    fet = spice.instance_lines({**devices, "pullup": design.Device("pullup", model, 1.0, length)})["fet"]
    if "vnn" not in corner.params:
        raise SizingError(f"{corner.name}: the corner sets no vnn")
    vnn = corner.params["vnn"]
    deck = DRIVE_DECK.format(header=ngspice.header(corner), vdd=corner.vdd, vnn=vnn, v1=v1,
                             cascode=fet("cascode", "vdd", "vss", "cross", "vnn"),
                             pulldown_off=fet("pulldown", "cross", "vnn", "vnn", "vnn", "pulldown_off"),
                             pulldown_on=fet("pulldown", "drain", "copy", "vnn", "vnn", "pulldown_on"),
                             keeper=fet("keeper", "kdrain", "vdd", "vnn", "vnn"),
                             pullup=fet("pullup", "pdrain", "boot", "vdd", "vdd"))
    values = ngspice.run(deck, folder, "drive")
    where = Path(folder) / "drive.log"
    threshold = -ngspice.figure(values, "cross_v", where)
    current = ngspice.figure(values, "pulldown_a", where) + ngspice.figure(values, "keeper_a", where)
    per_um = ngspice.figure(values, "pullup_a", where)
    if not (0 < threshold < -vnn and current > 0 and per_um > 0):
        raise SizingError(f"{where}: VTHN {threshold:.3g} V, pull-down {current:.3g} A, pull-up {per_um:.3g} A/um "
                          f"are not the levels of a stage that can flip")
    return threshold, current, per_um


def stage_drives(corners, folder):
    return {corner.name: stage_drive(corner, Path(folder) / corner.name) for corner in corners}


def pullup_width(drives):
    """The pull-up width (um, on the grid) that gives CONTENTION times the current it must overcome at the worst
    of the corners' drives."""
    if not drives:
        raise SizingError("no corner to size the pull-up at")
    needed = max(CONTENTION * against / per_um for _, against, per_um in drives.values())
    return round(math.ceil(needed / WIDTH_GRID - 1e-9) * WIDTH_GRID, 3)


def first_cut(cboost_side, pullup_w):
    """The devices of the first cut, as {cell: {name: Device}}."""
    switch = {name: design.Device(name, model, w, l) for name, (model, w, l) in SWITCH.items()}
    switch["cboost"] = design.Device("cboost", "cap_mim_m3_1", cboost_side, cboost_side)
    model, length = PULLUP
    stage = {"pullup": design.Device("pullup", model, pullup_w, length)}
    stage.update({name: design.Device(name, model, w, l) for name, (model, w, l) in STAGE.items()})
    return {bootstrap.CELL: switch, design.SHIFTER: stage}


def _table_text(cboost_side, pullup_w, generator):
    return design.table_text(f"Generated by `{generator}` (hipnel/sizing.py and hipnel/bootstrap.py). Edit those, not "
                             f"this file.", first_cut(cboost_side, pullup_w), {bootstrap.CELL: island()})


def write_table(path=design.FIRST_CUT, limits=kit.LIMITS):
    """Writes the device table: the pull-up from the stage's drive ratio, then Cboost sized for the target BOOT low
    level at the worst corner with that pull-up on BOOT."""
    path = Path(path)
    corners = kit.corners(limits)
    with tempfile.TemporaryDirectory(prefix="hipnel-drive-") as scratch:
        width = pullup_width(stage_drives(corners, scratch))
    draft = path.with_suffix(".draft.toml")
    draft.write_text(_table_text(CBOOST_START, width, "hipnel size"))
    try:
        side, _ = bootstrap.size_cboost(corners, draft, vb0=BOOT_START, vn1=N1_START)
    finally:
        draft.unlink(missing_ok=True)
    path.write_text(_table_text(side, width, "hipnel size"))
    return path


def report(corners, table=design.TABLE):
    """Equation (1) at every corner, with every kit file and parameter it read."""
    pwell_w, pwell_h = design.island(bootstrap.CELL, table)
    cboost = design.device(bootstrap.CELL, "cboost", table)
    read, predictions = [], []
    for corner in corners:
        read.append([*kit.junction(corner.process).values(), *kit.mim(corner.passives).values()])
        predictions.append(bootstrap.predict(corner, table, vb0=BOOT_START, vn1=N1_START))
    folder = kit.models_folder()
    lines = ["Bootstrapping switch: equation (1) at each corner, written by `hipnel report`.", "",
             f"Island p-well {pwell_w:g} x {pwell_h:g} um, Cboost {cboost.w:g} x {cboost.l:g} um ({cboost.kit_name}),",
             f"BOOT at {BOOT_START:g} V and N1 at {N1_START:g} V when N2 starts to fall, target V1 {bootstrap.TARGET_V1:g} V.",
             "", f"Read from $PDK_ROOT/{folder.relative_to(folder.parents[3])}, cj to tref from the model card of",
             f"{kit.JUNCTION_MODEL} with each corner's sw_pw_dnw_cj:", ""]
    names = [corner.name for corner in corners]
    lines.append(f"{'parameter':<16} {'file':<28}" + "".join(f" {name:>12}" for name in names))
    for column in zip(*read):
        files = sorted({value.file.name for value in column})
        shown = files[0] if len(files) == 1 else files[0].rsplit("_", 1)[0] + "_*.spice"
        lines.append(f"{column[0].parameter:<16} {shown:<28}" + "".join(f" {value.value:>12.5g}" for value in column))
    lines += ["", f"{'corner':<10} {'V1 (V)':>8} {'Cboost (fF)':>12} {'Cppw (fF)':>10} {'Cload (fF)':>11}"]
    for prediction in predictions:
        lines.append(f"{prediction.corner:<10} {prediction.v1:>8.4f} {prediction.cboost * 1e15:>12.2f} "
                     f"{prediction.cppw * 1e15:>10.2f} {prediction.cload * 1e15:>11.2f}")
    lines += ["", f"Worst corner: {bootstrap.worst(predictions).corner}"]
    lines += ["", stage_report(corners, table)]
    return "\n".join(lines) + "\n"


def stage_report(corners, table=design.TABLE):
    """The stage's drive ratio at every corner, against the pull-up width of the table."""
    with tempfile.TemporaryDirectory(prefix="hipnel-drive-") as scratch:
        drives = stage_drives(corners, scratch)
    pulldown = design.Device("pulldown", *STAGE["pulldown"])
    keeper = design.Device("keeper", *STAGE["keeper"])
    lines = [f"Stage pull-up against the pull-down ({pulldown.w:g}/{pulldown.l:g} um) and the keeper "
             f"({keeper.w:g}/{keeper.l:g} um), BOOT at {bootstrap.TARGET_V1:g} V,",
             f"{CONTENTION:g} times their current at the worst corner:", "",
             f"{'corner':<10} {'VTHN (V)':>9} {'against (uA)':>13} {'pull-up (uA/um)':>16} {'width (um)':>11}"]
    for name, (threshold, against, per_um) in drives.items():
        lines.append(f"{name:<10} {threshold:>9.3f} {against * 1e6:>13.2f} {per_um * 1e6:>16.2f} "
                     f"{CONTENTION * against / per_um:>11.3f}")
    lines += ["", f"Pull-up width: {pullup_width(drives):g} um from the rule, {design.pullup(table).w:g} um in the table"]
    return "\n".join(lines)
