import pytest

from hipnel import kit, sizing


# PULL-UP WIDTH FROM THE DRIVES
@pytest.mark.parametrize("order", [1, -1])
def test_width_takes_the_worst_corner_in_either_order(order):
    drives = [("weak", (0.8, 100e-6, 50e-6)), ("strong", (0.6, 100e-6, 100e-6))][::order]
    assert sizing.pullup_width(dict(drives)) == pytest.approx(sizing.CONTENTION * 2.0)


def test_width_rounds_up_onto_the_grid():
    exact = sizing.CONTENTION * 1.5
    assert sizing.pullup_width({"tt": (0.6, 150e-6, 100e-6)}) == pytest.approx(exact)
    assert sizing.pullup_width({"tt": (0.6, 150.001e-6, 100e-6)}) == pytest.approx(exact + sizing.WIDTH_GRID)


def test_width_without_a_corner_fails():
    with pytest.raises(sizing.SizingError):
        sizing.pullup_width({})


def test_corner_without_vnn_fails(tmp_path):
    corner = kit.corner("tt")
    bare = kit.Corner(corner.name, corner.process, corner.vdd, corner.temp, corner.cap, {})
    with pytest.raises(sizing.SizingError, match="vnn"):
        sizing.stage_drive(bare, tmp_path)


# DRIVES FROM THE KIT
@pytest.mark.ngspice
def test_cross_coupled_gate_level_against_the_shifter_at_its_operating_point(tmp_path):
    """The sizing deck's VTHN is the level at which MN4 holds the cross-coupled gate; the shifter's own operating
    point with IN held high puts cross2 there too."""
    from test_static import run_static

    corner = kit.corner("tt")
    threshold, _, _ = sizing.stage_drive(corner, tmp_path / "drive")
    run_static(corner, tmp_path / "static")
    nodesets = (tmp_path / "static" / "operating.sp").read_text()
    line = next(line for line in nodesets.splitlines() if line.startswith(".nodeset v(xhigh.cross1)="))
    held = float(line.split("=", 1)[1])
    assert -held == pytest.approx(threshold, abs=0.1), f"shifter {held:.3f} V, sizing deck {-threshold:.3f} V"
