"""Writes the planted faults that change the device table or the shifter's template, from the committed files."""

import difflib
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TABLE = "design/hipnel_nls.toml"
TEMPLATE = "templates/hipnel_nls.spice.j2"
FLOORPLAN = "floorplans/hipnel_nls.toml"
SWITCH_FLOORPLAN = "floorplans/hipnel_bootsw.toml"
NOTE = "Written by tests/faults/write_patches.py from the committed files; run it again after the table changes."


def on_grid(value):
    """Up onto the 0.01 um grid on which the layout centres a device."""
    return f"{math.ceil(value / 0.01 - 1e-9) * 0.01:.2f}"


def patch(header, edits):
    lines = [header.rstrip() + "\n", NOTE + "\n", "\n"]
    for path, changes in edits.items():
        old = (ROOT / path).read_text()
        new = old
        for before, after in changes:
            if new.count(before) != 1:
                raise SystemExit(f"{path}: {before!r} is not there exactly once")
            new = new.replace(before, after)
        lines += difflib.unified_diff(old.splitlines(True), new.splitlines(True), f"a/{path}", f"b/{path}", n=3)
    return "".join(lines)


def entry(table, cell, name):
    device = table[cell][name]
    return f'[{cell}.{name}]\nmodel = "{device["model"]}"\nw = {device["w"]:g}\nl = {device["l"]:g}\n'


def faults():
    table = tomllib.loads((ROOT / TABLE).read_text())
    cboost, pullup = table["hipnel_bootsw"]["cboost"], table["hipnel_nls"]["pullup"]
    return {
        "cboost_halved": (
            "Deliberate test bug: Cboost at half its area in the device table, its width halved and\n"
            "rounded up onto the 0.01 um grid that the layout can draw, so the schematic and the layout both\n"
            "carry half the capacitance. The row boot_low must fail.",
            {TABLE: [(f'model = "cap_mim_m3_1"\nw = {cboost["w"]:g}\n',
                      f'model = "cap_mim_m3_1"\nw = {on_grid(cboost["w"] / 2)}\n')]}),
        "pullup_quarter_width": (
            "Deliberate test bug: both stage pull-ups at a quarter of their width in the device table,\n"
            "rounded up onto the 0.01 um grid that the layout can draw, so they lose their margin over the\n"
            "cross-coupled pull-downs. A delay row at 1.5 V must fail.",
            {TABLE: [(f'[hipnel_nls.pullup]\nmodel = "pfet_g5v0d10v5"\nw = {pullup["w"]:g}\n',
                      f'[hipnel_nls.pullup]\nmodel = "pfet_g5v0d10v5"\nw = {on_grid(pullup["w"] / 4)}\n')]}),
        "mn1_thin_oxide": (
            "Deliberate test bug: MN1 of both switches as a 1.8 V device in the device table, so the\n"
            "schematic and the layout both carry a thin gate oxide between IN and the boosted N1. The row\n"
            "stress_1v8 must fail. The switch's floorplan moves D1's track above BOOT's and VDD's below VSS's,\n"
            "because the thin device's narrower columns leave D1's drop from the PMOS row 0.135 um from\n"
            "MN1's drain, where the placer needs 0.14 um.",
            {TABLE: [('[hipnel_bootsw.mn1]\nmodel = "nfet_g5v0d10v5"\n', '[hipnel_bootsw.mn1]\nmodel = "nfet_01v8"\n')],
             SWITCH_FLOORPLAN: [('tracks = ["n1", "d1", "vss", "boot", "x", "in", "d2", "vdd", "n2"]',
                                 'tracks = ["n1", "vdd", "vss", "boot", "d1", "x", "in", "d2", "n2"]')]}),
        "mn6_removed": (
            "Deliberate test bug: MN6 removed from the shifter, its entry dropped from the device table, its\n"
            "line from the schematic template and its place from the floorplan, so nothing drives OUT to VSS\n"
            "in standby with IN low. The row standby_in_low must fail.",
            {TABLE: [("\n" + entry(table, "hipnel_nls", "mn6"), "")],
             TEMPLATE: [('{{ fet("mn6", "out", "stage2", "vss", "vnn") }}\n', "")],
             FLOORPLAN: [('"mn5", "mn6", "mn4"', '"mn5", "mn4"')]}),
    }


def main():
    for name, (header, edits) in faults().items():
        path = ROOT / "tests" / "faults" / f"{name}.patch"
        path.write_text(patch(header, edits))
        print(path.relative_to(ROOT))


if __name__ == "__main__":
    sys.exit(main())
