import os
import subprocess
import sys

import numpy
import pytest

from hipnel import ROOT, bootstrap, design, kit


# EQUATION (1)
def test_equation_one_by_hand():
    assert bootstrap.equation(100e-15, 10e-15, 10e-15, 1.5) == pytest.approx(-1.25)


def test_starting_charge_by_hand():
    assert bootstrap.equation(100e-15, 10e-15, 10e-15, 1.5, vb0=0.12) == pytest.approx((1.2 - 150) / 120)
    assert bootstrap.equation(100e-15, 10e-15, 10e-15, 1.5, vn1=0.06) == pytest.approx((110 * 0.06 - 150) / 120)


def test_cppw_takes_charge_from_the_boost():
    without = bootstrap.equation(100e-15, 0.0, 10e-15, 1.5)
    assert bootstrap.equation(100e-15, 10e-15, 10e-15, 1.5) > without


@pytest.mark.parametrize("values", [(0.0, 10e-15, 10e-15), (100e-15, -1e-18, 10e-15), (100e-15, 10e-15, -1e-18)])
def test_capacitance_just_below_zero_fails(values):
    with pytest.raises(bootstrap.BootstrapError):
        bootstrap.equation(*values, 1.5)


# JUNCTION CHARGE
def test_small_swing_gives_the_junction_capacitance_at_the_bias():
    junction = kit.junction("tt")
    cj, cjsw, pb, php = junction.at(27)
    reverse = 2.0
    expected = (cj * 20 / (1 + reverse / pb) ** junction.mj.value + cjsw * 18 / (1 + reverse / php) ** junction.mjsw.value)
    assert bootstrap.cppw(junction, 20, 18, 27, 1.5, -0.5 + 1e-4, -0.5 - 1e-4) == pytest.approx(expected, rel=1e-6)


def test_cppw_of_a_zero_swing_fails():
    with pytest.raises(bootstrap.BootstrapError):
        bootstrap.cppw(kit.junction("tt"), 20, 18, 27, 1.5, -0.5, -0.5)


def test_forward_bias_past_the_built_in_potential_fails():
    junction = kit.junction("tt")
    pb = junction.at(27)[2]
    assert bootstrap.depletion_charge(1e-15, pb, 0.34, -pb + 1e-3) < 0
    with pytest.raises(bootstrap.BootstrapError):
        bootstrap.depletion_charge(1e-15, pb, 0.34, -pb - 1e-3)


# LOAD CHARGE CURVE
def test_curve_of_a_linear_load():
    volts = numpy.linspace(bootstrap.RAMP_TOP, bootstrap.RAMP_BOTTOM, 11)
    curve = bootstrap.ChargeCurve(volts, 10e-15 * (volts - volts[0]))
    assert curve.between(0.0, -1.2) == pytest.approx(10e-15)


def test_curve_outside_its_range_fails():
    volts = numpy.linspace(bootstrap.RAMP_TOP, bootstrap.RAMP_BOTTOM, 11)
    curve = bootstrap.ChargeCurve(volts, 10e-15 * volts)
    with pytest.raises(bootstrap.BootstrapError):
        curve.between(0.0, bootstrap.RAMP_BOTTOM - 0.01)
    with pytest.raises(bootstrap.BootstrapError):
        curve.between(bootstrap.RAMP_TOP + 0.01, -1.0)


# WORST CORNER
def prediction(name, v1):
    return bootstrap.Prediction(name, 1.5, 27, 0, 0, v1, 1e-13, 1e-14, 1e-14, 20, 18, ())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_least_boost_in_either_order(order):
    found = bootstrap.worst([prediction("a", -1.30), prediction("b", -1.20)][::order])
    assert found.corner == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(bootstrap.BootstrapError):
        bootstrap.worst([])


# ERROR AGAINST THE SIMULATION
def test_error_by_hand_in_both_directions():
    assert bootstrap.error_pct(-1.15, -1.0) == pytest.approx(15.0)
    assert bootstrap.error_pct(-0.85, -1.0) == pytest.approx(15.0)


def test_error_without_a_boost_fails():
    with pytest.raises(bootstrap.BootstrapError):
        bootstrap.error_pct(-1.2, 0.0)


# PREDICTION AND SIZING
@pytest.fixture(scope="module")
def tt_curve(tmp_path_factory):
    corner = kit.corner("tt")
    devices = bootstrap.design.devices(bootstrap.CELL)
    load = bootstrap.design.pullup()
    return bootstrap.load_curve(corner, devices, load, corner.vdd, tmp_path_factory.mktemp("load"))


@pytest.mark.ngspice
def test_load_against_the_gate_oxide_by_hand(tt_curve):
    """The pull-up's gate and overlaps and MN1's channel, from the 5 V oxide (toxe 11.75 nm) and overlap
    (0.194 fF/um a side) of the kit's pfet_g5v0d10v5 card; the drains on BOOT add less than 10%."""
    load = bootstrap.design.pullup()
    switch = bootstrap.design.devices(bootstrap.CELL)
    oxide = 3.9 * 8.854e-12 / 11.75e-9 * 1e-12                     # F/um2
    overlap = 2 * 0.194e-15                                          # F/um of width
    hand = oxide * load.w * load.l + overlap * load.w + oxide * switch["mn1"].w * switch["mn1"].l
    assert tt_curve.between(0.0, -1.25) == pytest.approx(hand, rel=0.15)


@pytest.mark.ngspice
def test_prediction_meets_equation_one_at_its_own_swing(tt_curve):
    corner = kit.corner("tt")
    found = bootstrap.predict(corner, curve=tt_curve, vb0=0.1, vn1=0.05)
    assert found.v1 == pytest.approx(bootstrap.equation(found.cboost, found.cppw, found.cload, 1.5, 0.1, 0.05), abs=1e-6)


@pytest.mark.ngspice
def test_sized_cboost_reaches_the_target_at_the_worst_corner():
    from hipnel import sizing
    side, curves = bootstrap.size_cboost(kit.corners(), vb0=sizing.BOOT_START, vn1=sizing.N1_START)
    reached = [bootstrap.predict(corner, curve=curves[corner.name], vb0=sizing.BOOT_START, vn1=sizing.N1_START,
                                 cboost_size=(side, side)) for corner in kit.corners()]
    assert bootstrap.worst(reached).v1 <= bootstrap.TARGET_V1
    short = [bootstrap.predict(corner, curve=curves[corner.name], vb0=sizing.BOOT_START, vn1=sizing.N1_START,
                               cboost_size=(side - 0.02, side - 0.02)) for corner in kit.corners()]
    assert bootstrap.worst(short).v1 > bootstrap.TARGET_V1


# POST SCRIPT OF THE BENCH
def run_post(tmp_path, log_text, corner="ss_cold", table=(str(design.TABLE),)):
    (tmp_path / "run.log").write_text(log_text)
    entry = kit.corner(corner)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=entry.name, SIGNOFF_PROCESS=entry.process,
                       SIGNOFF_VDD=str(entry.vdd), SIGNOFF_TEMP=str(entry.temp), SIGNOFF_CAP=entry.cap)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bootstrap_post.py"), *table], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


@pytest.mark.ngspice
def test_post_script_prints_the_error(tmp_path):
    done = run_post(tmp_path, "boot_low_v          =  -1.300000e+00 at=  7.0e-09\nboot_start_v        =  1.2e-01\n"
                              "n1_start_v          =  5.0e-02\n")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    predicted = float(printed["v1_predicted_v"])
    assert float(printed["v1_error_pct"]) == pytest.approx(abs(predicted + 1.3) / 1.3 * 100, abs=1e-3)


def test_post_script_without_a_figure_fails(tmp_path):
    done = run_post(tmp_path, "boot_low_v = -1.3\nboot_start_v = 0.12\n")
    assert done.returncode != 0 and "n1_start_v" in done.stderr


def test_post_script_with_a_garbled_figure_fails(tmp_path):
    done = run_post(tmp_path, "boot_low_v = -1.3x\nboot_start_v = 0.12\nn1_start_v = 0.05\n")
    assert done.returncode != 0 and "boot_low_v" in done.stderr


def test_post_script_without_a_log_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bootstrap_post.py"), str(design.TABLE)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("table", [(), ("nosuchtable.toml",)])
def test_post_script_without_its_table_fails(tmp_path, table):
    done = run_post(tmp_path, "boot_low_v = -1.3\nboot_start_v = 0.12\nn1_start_v = 0.05\n", table=table)
    assert done.returncode != 0 and ("usage" in done.stderr or "nosuchtable" in done.stderr)


# THE DEEP N-WELL'S TIE, READ FROM THE FLOORPLAN
def island_floorplan(folder, ring, islands=1):
    wells = "".join(f'[[well]]\nname = "island{index}"\nkind = "island"\nring = "{ring}"\n\n' for index in range(islands))
    (folder / "hipnel_bootsw.toml").write_text(f'cell = "hipnel_bootsw"\n\n{wells}')
    return folder


@pytest.mark.parametrize("ring, level", [("vdd", 1.5), ("vss", 0.0)])
def test_deep_nwell_level_follows_the_ring(tmp_path, ring, level):
    assert design.deep_nwell_level(bootstrap.CELL, 1.5, island_floorplan(tmp_path, ring)) == level


@pytest.mark.parametrize("ring, islands", [("vnn", 1), ("vss", 0), ("vss", 2)])
def test_deep_nwell_on_another_net_or_island_count_fails(tmp_path, ring, islands):
    with pytest.raises(design.DesignError, match="island"):
        design.deep_nwell(bootstrap.CELL, island_floorplan(tmp_path, ring, islands))


def test_deep_nwell_without_a_floorplan_fails(tmp_path):
    with pytest.raises(design.DesignError, match="hipnel_bootsw.toml"):
        design.deep_nwell(bootstrap.CELL, tmp_path)


def test_cppw_is_larger_with_the_deep_nwell_at_vss():
    """At less reverse bias the junction holds more charge per volt: the deep n-well at VSS gives a larger Cppw
    over the same swing of N1 than at VDD."""
    junction = kit.junction("tt")
    assert bootstrap.cppw(junction, 20, 18, 27, 0.0, 0.0, -1.25) > bootstrap.cppw(junction, 20, 18, 27, 1.5, 0.0,
                                                                                   -1.25)
