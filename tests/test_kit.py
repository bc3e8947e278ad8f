import os
import shutil
from pathlib import Path

import pytest

from hipnel import kit

KIT_FILES = ["parameters_fet_tt.spice", "parameters_cap_nom.spice", "models_global.spice", "models_diodes.spice"]


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A run-time copy of the kit files that the reader opens, under a PDK_ROOT of its own."""
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    source = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    for name in KIT_FILES:
        shutil.copy(source / name, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


# VALUES AND THEIR SOURCES
def test_junction_values_name_their_file_and_parameter():
    junction = kit.junction("tt")
    assert junction.process_cj.value == pytest.approx(3.824e-4)
    assert junction.process_cj.file.name == "parameters_fet_tt.spice"
    assert junction.process_cj.parameter == "sw_pw_dnw_cj"
    assert junction.cj.value == pytest.approx(3.824e-16)
    assert junction.cjsw.value == pytest.approx(3.743e-16)
    assert (junction.mj.value, junction.mjsw.value) == pytest.approx((0.33982, 0.23357))
    assert (junction.pb.value, junction.php.value) == pytest.approx((0.58758, 0.5348))
    assert {value.file.name for value in junction.values()} == {"models_diodes.spice", "parameters_fet_tt.spice"}


def test_process_corners_move_the_junction_apart():
    assert kit.junction("ss").cj.value == pytest.approx(3.824e-16 + 8.07e-20)
    assert kit.junction("ff").cj.value == pytest.approx(3.824e-16 - 8.09e-20)
    assert kit.junction("ss").cjsw.value == pytest.approx(3.743e-16 * (3.824e-4 + 8.07e-5) / 3.824e-4)


def test_mim_density_of_each_capacitor_corner():
    assert kit.mim("nom").ca.value == pytest.approx(2e-15)
    assert kit.mim("low").ca.value == pytest.approx(1.78e-15)
    assert kit.mim("high").dw.value == pytest.approx(2.45e-7)
    assert kit.mim("nom").capacitance(10, 10) == pytest.approx(2e-15 * 10.15 ** 2)


def test_junction_scales_with_temperature_from_tref():
    junction = kit.junction("tt")
    cj, cjsw, pb, php = junction.at(junction.tref.value)
    assert (cj, pb) == pytest.approx((junction.cj.value, junction.pb.value))
    cj_hot, _, pb_hot, _ = junction.at(junction.tref.value + 100)
    assert cj_hot == pytest.approx(junction.cj.value * (1 + 100 * junction.cta.value))
    assert pb_hot == pytest.approx(junction.pb.value - 100 * junction.tpb.value)


def test_corners_of_the_specification():
    names = [corner.name for corner in kit.corners()]
    assert names == ["tt", "ss_cold", "ff_hot"]
    assert kit.corner("ss_cold").passives == "low"
    assert kit.corner("tt").passives == "nom"


# FAILURES
def test_a_kit_that_is_not_here_fails():
    with pytest.raises(kit.KitError, match="unknown kit nokit"):
        kit.junction("tt", kit="nokit")


def test_missing_model_file_fails(kit_copy):
    (kit_copy / "models_diodes.spice").unlink()
    with pytest.raises(kit.KitError, match="models_diodes.spice"):
        kit.junction("tt")


def test_missing_process_file_fails(kit_copy):
    with pytest.raises(kit.KitError, match="parameters_fet_ss.spice"):
        kit.junction("ss")


def test_missing_parameter_fails(kit_copy):
    edit(kit_copy / "parameters_cap_nom.spice", ".param sw_cap_mim_ca", ".param sw_cap_mim_renamed")
    with pytest.raises(kit.KitError, match="no parameter sw_cap_mim_ca"):
        kit.mim("nom")


def test_missing_junction_model_fails(kit_copy):
    edit(kit_copy / "models_diodes.spice", ".subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c",
         ".subckt  sky130_fd_pr__model__parasitic__diode_pw2dx a c")
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.junction("tt")


def test_garbled_value_fails(kit_copy):
    edit(kit_copy / "parameters_fet_tt.spice", "{0.0003824+corner_factor*0.0}", "{0.0003824+corner_factor*}")
    with pytest.raises(kit.KitError, match="does not parse"):
        kit.junction("tt")


def test_value_with_an_unknown_name_fails(kit_copy):
    edit(kit_copy / "models_diodes.spice", "+ mj = 0.33982", "+ mj = {0.33982*unknown_factor}")
    with pytest.raises(kit.KitError, match="not a number"):
        kit.junction("tt")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.corners(tmp_path / "absent.toml")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="no corner nocorner"):
        kit.corner("nocorner")
