import re
import tomllib
from pathlib import Path

from hipnel import bootstrap, design, ngspice, spice

JUNCTION = "sky130_fd_pr__model__parasitic__diode_pw2dn"


def merged_table(case, folder):
    """The design's device table with a case's sections laid over it."""
    table = tomllib.loads(design.TABLE.read_text())
    for cell, entries in tomllib.loads(Path(case).read_text()).items():
        for name, values in entries.items():
            table.setdefault(cell, {}).setdefault(name, {}).update(values)
    lines = []
    for cell, entries in table.items():
        for name, values in entries.items():
            lines.append(f"[{cell}.{name}]")
            lines += [f"{key} = {value!r}".replace("'", '"') for key, value in values.items()]
    path = Path(folder) / "table.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def island_diode(table):
    width, height = design.island(bootstrap.CELL, table)
    return f"XPW n1 {design.deep_nwell(bootstrap.CELL)} {JUNCTION} area={width * height:g} perim={2 * (width + height):g}"


def schematic(inside=()):
    """The switch's schematic from the device table with lines added inside its subcircuit."""
    text = spice.views()["build/cells/hipnel_bootsw.spice"]
    return text.replace(".ends hipnel_bootsw", "\n".join([*inside, ".ends hipnel_bootsw"]))


def run_switch(corner, folder, inside=(), linear_load=None, raw=()):
    """The bootstrap bench on the switch's schematic, with lines added inside the switch and, where given, a linear
    capacitance (F) in place of the pull-up."""
    bench = spice.views()["build/benches/bootstrap.sp"]
    if linear_load is not None:
        bench, count = re.subn(r"(?m)^XPULLUP .*$", f"CPULLUP boot vdd {linear_load:g}", bench)
        assert count == 1, "the bench has no pull-up line to replace"
    # The kit's junction model drifts with the time step on a floating node, so the step is held short.
    bench, count = re.subn(r"(?m)^\.tran .*$", ".tran 1p 30n 0 1p", bench)
    assert count == 1, "the bench has no .tran line to replace"
    if raw:
        bench = bench.replace("\nrun\n", f"\nrun\nwrite switch.raw {' '.join(raw)}\n", 1)
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, ngspice.header(corner), schematic(inside), body])
    values = ngspice.run(deck, folder, "switch")
    where = Path(folder) / "switch.log"
    return {name: ngspice.figure(values, name, where) for name in ("boot_low_v", "boot_start_v", "n1_start_v")}
