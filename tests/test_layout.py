import glob
import os
import stat
import tomllib

import pytest

from hipnel import design, layout, placer

CELL = "hipnel_bootsw"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The one real Magic run of this file."""
    out = tmp_path_factory.mktemp("build")
    return out, layout.build(out=out)


def edited(tmp_path, old, new):
    text = design.TABLE.read_text()
    assert old in text
    table = tmp_path / "table.toml"
    table.write_text(text.replace(old, new, 1))
    return table


def fake_magic(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text(f"#!/bin/sh\n{body}\n")
    magic.chmod(magic.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_script_places_every_device_of_the_table(tmp_path):
    devices = design.devices(CELL)
    text = layout.script(CELL, layout.plan(CELL), tmp_path, design.TABLE, placer.FLOORPLANS)
    for name, device in devices.items():
        line = next((line for line in text.splitlines() if line.strip().startswith(f"place x{name} ")), None)
        assert line, f"no placement of {name}"
        assert device.kit_name in line
        assert f"w {layout.snap(device.w)} " in line and f"l {layout.snap(device.l)}" in line


def test_table_without_a_device_fails(tmp_path):
    table = edited(tmp_path, "[hipnel_bootsw.mn2]", "[hipnel_bootsw.unused]")
    with pytest.raises(layout.LayoutError, match="mn2"):
        layout.build(table=table, out=tmp_path / "build")


@pytest.mark.parametrize("size", ['"one"', "-1", "0.1234", "nan"])
def test_table_with_a_garbled_size_fails(tmp_path, size):
    table = edited(tmp_path, "[hipnel_bootsw.mn1]\nmodel = \"nfet_g5v0d10v5\"\nw = 1",
                   f"[hipnel_bootsw.mn1]\nmodel = \"nfet_g5v0d10v5\"\nw = {size}")
    with pytest.raises(layout.LayoutError, match="mn1"):
        layout.build(table=table, out=tmp_path / "build")
    assert not (tmp_path / "build" / "tcl").exists()


@pytest.mark.parametrize("side, fails", [("4.68", False), ("4.675", True)])
def test_capacitor_side_off_the_centring_grid_fails(tmp_path, side, fails):
    cboost = design.devices(CELL)["cboost"]
    table = edited(tmp_path, f'model = "cap_mim_m3_1"\nw = {cboost.w:g}', f'model = "cap_mim_m3_1"\nw = {side}')
    if fails:
        with pytest.raises(layout.LayoutError, match="cboost.*centre"):
            layout.plan(CELL, table)
    else:
        layout.plan(CELL, table)


def test_island_smaller_than_its_devices_fails(tmp_path):
    pwell_w, _ = design.island(CELL)
    table = edited(tmp_path, f"pwell_w = {pwell_w:g}", "pwell_w = 2")
    with pytest.raises(layout.LayoutError, match="too small"):
        layout.build(table=table, out=tmp_path / "build")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout.LayoutError, match="magicrc"):
        layout.build(out=tmp_path / "build")


@pytest.mark.parametrize("body, says", [
    ('echo "hipnel.layout: written"', "left no"),
    ('echo "hipnel.layout: written"; echo "Error: no such layer" >&2', "no such layer"),
    ('echo "36 problems occurred.  See feedback entries."; echo "hipnel.layout: written"', "36 problems occurred"),
    ('echo "hipnel.layout: written"; exit 3', "exited with 3"),
    ("true", "did not reach its end"),
])
def test_magic_run_without_its_outputs_fails(tmp_path, monkeypatch, body, says):
    fake_magic(tmp_path, monkeypatch, body)
    with pytest.raises(layout.LayoutError, match=says):
        layout.build(out=tmp_path / "build")


def test_build_writes_every_view(built):
    _, files = built
    for path in files.values():
        assert path.is_file() and path.stat().st_size > 0
    lef = files["lef"].read_text()
    for port in ("in", "boot", "vdd", "vss"):
        assert f"PIN {port}\n" in lef


def test_lef_blocks_metal5_over_the_capacitor(built):
    out, files = built
    capm = layout.plan(CELL).capm
    lef = files["lef"].read_text()
    obstructions = lef[lef.index("  OBS"):]
    assert "LAYER met5 ;" in obstructions
    block = obstructions[obstructions.index("LAYER met5 ;"):].splitlines()[1].split()
    x0, y0, x1, y1 = (float(value) for value in block[1:5])
    assert x0 <= capm.x0 and y0 <= capm.y0 and x1 >= capm.x1 and y1 >= capm.y1


def test_pins_lie_on_the_cell_edge(built):
    out, _ = built
    cell = layout.record(CELL, out)
    for net in ("in", "boot", "vdd", "vss"):
        assert any(abs(rect.x0) < 1e-6 or abs(rect.x1 - cell.width) < 1e-6 for _, rect in cell.pins[net]), net


def test_halo_against_a_hand_calculation(built):
    """The island's deep n-well starts 0.4 um inside the cell's left and bottom edges (the n-well ring reaches 0.4
    past it), so a neighbour's deep n-well must keep 6.3 - 0.4 = 5.9 um from those edges."""
    out, files = built
    halo = tomllib.loads(files["halo"].read_text())
    assert halo["dnwell"]["left"] == pytest.approx(5.9)
    assert halo["dnwell"]["bottom"] == pytest.approx(5.9)
    cell = layout.record(CELL, out)
    assert halo["width"] == pytest.approx(cell.width) and halo["height"] == pytest.approx(cell.height)


def faketime_library():
    found = sorted(glob.glob("/usr/lib/*/faketime/libfaketime.so.1"))
    if not found:
        pytest.fail("libfaketime is not installed (Debian package faketime), so the frozen-clock build cannot run")
    return found[0]


@pytest.mark.magic
def test_shifter_run_leaves_the_switch_cells_alone(tmp_path, monkeypatch):
    """Both Magic runs see one frozen clock, so every cell carries the second in which the shifter's run writes.
    A shifter run that writes a cell read from the switch's run then stops on Magic's "writing out-of-date
    timestamp" every time, where a build on the real clock stopped only when both runs fell in one second."""
    monkeypatch.setenv("LD_PRELOAD", faketime_library())
    monkeypatch.setenv("FAKETIME", "2026-12-24 12:00:00")
    layout.build(CELL, out=tmp_path)
    switch = {path.name: path.read_bytes() for path in (tmp_path / "mag").glob("*.mag")}
    layout.build("hipnel_nls", out=tmp_path, subcells=[CELL])
    for name, text in switch.items():
        assert (tmp_path / "mag" / name).read_bytes() == text, f"the shifter's run rewrote {name}"
