import pytest

from hipnel import ROOT, bootstrap, kit
from switch_runs import island_diode, merged_table, run_switch

pytestmark = pytest.mark.ngspice
CORNERS = ["tt", "ss_cold", "ff_hot"]
CASES = {"design": None, "heavy_island": ROOT / "tests" / "cases" / "heavy_island.toml"}


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("name", CORNERS)
def test_prediction_against_switch_with_kit_junction(name, case, tmp_path):
    corner = kit.corner(name)
    table = merged_table(CASES[case], tmp_path) if CASES[case] else bootstrap.design.TABLE
    run = run_switch(corner, tmp_path / "run", inside=[island_diode(table)])
    prediction = bootstrap.predict(corner, table, vb0=run["boot_start_v"], vn1=run["n1_start_v"])
    low = run["boot_low_v"]
    error = bootstrap.error_pct(prediction.v1, low)
    assert error <= 15, (f"V1 prediction off by {error:.1f}% on {case} at {name}: predicted {prediction.v1:.3f} V, "
                         f"simulated {low:.3f} V ({prediction.line()})")


@pytest.mark.parametrize("name", CORNERS)
def test_heavy_case_junction_is_about_cboost(name, tmp_path):
    prediction = bootstrap.predict(kit.corner(name), merged_table(CASES["heavy_island"], tmp_path))
    assert 0.5 <= prediction.cppw / prediction.cboost <= 2


@pytest.mark.parametrize("name", CORNERS)
def test_prediction_against_switch_with_linear_capacitors(name, tmp_path):
    corner = kit.corner(name)
    linear_load = 8e-15
    first = bootstrap.predict(corner, load=linear_load)
    run = run_switch(corner, tmp_path / "run", inside=[f"CPPW n1 vdd {first.cppw:g}"], linear_load=linear_load)
    prediction = bootstrap.predict(corner, vb0=run["boot_start_v"], vn1=run["n1_start_v"], load=linear_load,
                                   linear_cppw=first.cppw)
    low = run["boot_low_v"]
    error = bootstrap.error_pct(prediction.v1, low)
    assert error <= 5, (f"V1 prediction off by {error:.1f}% against linear capacitors at {name}: "
                        f"predicted {prediction.v1:.3f} V, simulated {low:.3f} V")
