import dataclasses
import math
import os
import sys

import pytest

from hipnel import ROOT, design, kit, ngspice, refine, spice


def bound(figure, sense, limit):
    return refine.Bound(figure, sense, limit, "test")


# BOUNDS
@pytest.mark.parametrize("value, inside", [(4.999, True), (5.0, True), (5.001, False)])
def test_a_delay_just_past_its_target_misses(value, inside):
    assert (bound("delay_to_vnn_ns", "max", 5.0).margin(value) >= 0) is inside


@pytest.mark.parametrize("value, inside", [(-1.351, True), (-1.349, False)])
def test_a_boot_level_just_above_its_bound_misses(value, inside):
    assert (bound("boot_low_v", "max", -1.35).margin(value) >= 0) is inside


@pytest.mark.parametrize("value, inside", [(1.0, True), (0.0, False)])
def test_a_lower_bound_misses_below_it(value, inside):
    assert (bound("switched", "min", 1).margin(value) >= 0) is inside


def test_loop_bounds_take_the_rows_limits():
    found = {item.figure: item for item in refine.bounds()}
    assert found["peak_1v8_v"].limit == 1.98
    assert found["forward_bias_v"].limit == pytest.approx(0.3 - refine.FORWARD_MARGIN_V)
    assert found["low_vdd_switched"].corners == ("ss_cold",)
    assert found["boot_low_v"].limit == pytest.approx(-1.25 - refine.BOOT_WIRING_V)
    assert found["low_vdd_delay_ns"].limit == pytest.approx(10.0 - refine.LOW_VDD_MARGIN_NS)


def test_a_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "stress_1v8"\nfigure = "stress.peak_1v8_v"\nmax = 1.98\n'
                      '[[spec]]\nname = "low_vdd_switching"\nfigure = "transient.switched"\nmin = 1\n'
                      'corners = ["ss_cold"]\n')
    with pytest.raises(refine.RefineError, match="junction_forward"):
        refine.bounds(limits)


def test_a_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(refine.RefineError):
        refine.rows(limits)


# VARIABLES
def test_the_committed_sizes_lie_within_every_variable():
    cells = refine.cells_of(design.TABLE)
    values = refine.starts(cells)
    for variable in refine.VARIABLES:
        assert variable.low <= values[variable.name] <= variable.high, variable.name
    stage = cells["hipnel_nls"]
    assert values["pullup_ratio"] == pytest.approx(stage["pullup"].w / stage["pulldown"].w)
    assert values["cboost_side"] == pytest.approx(cells["hipnel_bootsw"]["cboost"].w)


@pytest.mark.parametrize("name", [variable.name for variable in refine.VARIABLES])
def test_a_value_just_past_either_bound_fails(name):
    variable = next(variable for variable in refine.VARIABLES if variable.name == name)
    variable.check(variable.low)
    variable.check(variable.high)
    for value in (variable.low - 1e-6, variable.high + 1e-6, math.nan):
        with pytest.raises(refine.RefineError, match=name):
            variable.check(value)


def test_sizes_land_on_the_grid():
    cells = refine.cells_of(design.TABLE)
    values = dict(refine.starts(cells), pullup_ratio=7.777, cboost_side=8.123, chain_strength=1.3)
    moved = refine.sized(values, cells)
    assert moved["hipnel_nls"]["pullup"].w == pytest.approx(3.89)
    assert moved["hipnel_bootsw"]["cboost"].w == moved["hipnel_bootsw"]["cboost"].l == pytest.approx(8.12)
    assert moved["hipnel_bootsw"]["inv2n"].l == pytest.approx(0.77)
    for found in moved.values():
        for device in found.values():
            for size in (device.w, device.l):
                assert abs(size / refine.GRID - round(size / refine.GRID)) < 1e-6


def test_a_table_outside_the_bounds_fails_and_writes_nothing(tmp_path):
    table = tmp_path / "start.toml"
    table.write_text(design.TABLE.read_text().replace('[hipnel_nls.pullup]\nmodel = "pfet_g5v0d10v5"\nw = ',
                                                      '[hipnel_nls.pullup]\nmodel = "pfet_g5v0d10v5"\nw = 2'))
    output, report = tmp_path / "table.toml", tmp_path / "report.txt"
    with pytest.raises(refine.RefineError, match="pullup_ratio"):
        refine.refine(start_table=table, output=output, report=report, budget=2, folder=tmp_path / "runs")
    assert not output.exists() and not report.exists()


def test_a_table_without_a_device_of_a_variable_fails(tmp_path):
    table = tmp_path / "start.toml"
    text = design.TABLE.read_text()
    start = text.index("[hipnel_nls.keeper]")
    table.write_text(text[:start] + text[text.index("[hipnel_nls.load]"):])
    with pytest.raises(refine.RefineError, match="keeper"):
        refine.starts(refine.cells_of(table))


# CANDIDATES
def candidate(number, energy, delay):
    figures = {"tt": {"energy_pj": energy, "delay_to_vnn_ns": delay}}
    return refine.judge(number, {}, {}, figures, [bound("delay_to_vnn_ns", "max", 5.0)], "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_is_the_feasible_one_of_least_energy_in_either_order(order):
    found = [candidate(1, 5.0, 4.0), candidate(2, 4.0, 4.5), candidate(3, 3.0, 5.5)][::order]
    assert refine.best(found).number == 2


def test_no_feasible_candidate_gives_none():
    assert refine.best([candidate(1, 5.0, 6.0)]) is None


@pytest.mark.parametrize("figures", [{"tt": {"energy_pj": 5.0}}, {"tt": {"energy_pj": 5.0, "delay_to_vnn_ns": math.nan}},
                                     {"tt": {"delay_to_vnn_ns": 4.0}}])
def test_a_missing_or_non_finite_figure_fails(figures):
    with pytest.raises(refine.RefineError, match="gave no"):
        refine.judge(1, {}, {}, figures, [bound("delay_to_vnn_ns", "max", 5.0)], "tt")


def stub(figures):
    def evaluate(cells):
        return {"tt": dict(figures, energy_pj=5.0 + cells["hipnel_nls"]["pullup"].w / 100)}
    return evaluate


def test_search_without_a_figure_fails():
    with pytest.raises(refine.RefineError, match="delay_to_vnn_ns"):
        refine.search(stub({}), refine.cells_of(design.TABLE), 3, ["tt"], [bound("delay_to_vnn_ns", "max", 5.0)])


def test_search_that_spends_its_budget_without_a_passing_point_fails():
    with pytest.raises(refine.RefineError, match="budget of 3 candidate points ran out"):
        refine.search(stub({"delay_to_vnn_ns": 6.0}), refine.cells_of(design.TABLE), 3, ["tt"],
                      [bound("delay_to_vnn_ns", "max", 5.0)])


def test_search_keeps_to_its_budget_and_repeats():
    bounds = [bound("delay_to_vnn_ns", "max", 5.0)]
    runs = [refine.search(stub({"delay_to_vnn_ns": 4.0}), refine.cells_of(design.TABLE), 5, ["tt"], bounds)
            for _ in range(2)]
    assert [len(found) for found, _ in runs] == [5, 5]
    assert runs[0][1].values == runs[1][1].values


@pytest.mark.parametrize("budget", [0, refine.BUDGET + 1])
def test_a_budget_outside_its_range_fails(budget):
    with pytest.raises(refine.RefineError, match="budget"):
        refine.search(stub({}), refine.cells_of(design.TABLE), budget, ["tt"], [])


# BENCH TEXT
def test_a_transient_bench_without_its_pulse_fails(tmp_path):
    bench = tmp_path / "transient.sp"
    bench.write_text((ROOT / "benches" / "transient.sp").read_text().replace("pulse(", "pwl("))
    with pytest.raises(refine.RefineError, match="pulse"):
        refine.transient_circuit(bench)


def test_a_bootstrap_bench_without_its_load_fails():
    text = spice.views()["build/benches/bootstrap.sp"]
    with pytest.raises(refine.RefineError, match="xpullup"):
        refine.bootstrap_copy("\n".join(line for line in text.splitlines() if not line.startswith("XPULLUP")))


def test_the_load_bound_by_hand():
    assert refine.load_bound() == pytest.approx(200e-15 * 3.3 ** 2 * 1e12, rel=1e-9)
    assert refine.load_bound() == pytest.approx(2.178, abs=5e-4)


# THE PERSISTENT NGSPICE
@pytest.mark.ngspice
def test_a_refused_command_and_a_stopped_ngspice_fail(tmp_path):
    with ngspice.Session(tmp_path) as session:
        with pytest.raises(ngspice.SimulationError, match="no such command"):
            session.send(["nosuchcommand"])
        with pytest.raises(ngspice.SimulationError, match="stopped"):
            session.send(["quit"])


# THE LOOP AGAINST THE BENCHES
@pytest.mark.ngspice
def test_bounded_refinement_at_tt_keeps_the_committed_point_passing(tmp_path):
    output = tmp_path / "table.toml"
    outcome = refine.refine(start_table=design.TABLE, output=output, report=tmp_path / "report.txt", budget=3,
                            corner_names=["tt"], folder=tmp_path / "runs", finish=False)
    assert outcome.start.number == 1 and outcome.start.values == refine.starts(refine.cells_of(design.TABLE))
    assert outcome.start.feasible, f"the committed point misses: {outcome.start.worst}"
    assert outcome.chosen.feasible and outcome.chosen.objective <= outcome.start.objective
    assert 1 <= len(outcome.candidates) <= 3 and not output.exists()


def committed_point(corner, folder):
    """The loop's figures of the committed sizes at one corner, from a worker of its own."""
    cells = refine.cells_of(design.TABLE)
    worker = refine.Worker(corner, folder, cells)
    try:
        return worker.evaluate(cells)
    finally:
        worker.close()


def signoff_sim(folder, benches, corner, table_text=None):
    """The end check's signoff sim of some benches at one corner, on the views of a device table (the committed one
    unless given) without wiring, and no mismatch samples."""
    table, views = refine.end_views(table_text or design.TABLE.read_text(), folder, {})
    command = refine.end_command(folder / "signoff", table, views, 0, 2, [corner], benches=benches)
    return refine.simulate(command, folder / "signoff")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", ["tt", "ff_hot"])
def test_loop_figures_against_signoff_sim(tmp_path, corner_name):
    """The loop's figures of the committed point against `signoff sim` of the transient, bootstrap and static
    benches (the bootstrap bench's switch beside the shifter moves the time steps, so the delays agree to 5 ps).
    The static current is compared at ff_hot only, where the settling run has settled."""
    corner = kit.corner(corner_name)
    loop = committed_point(corner, tmp_path / "loop")
    found = signoff_sim(tmp_path / "end", ("transient", "bootstrap", "static"), corner_name)
    assert loop["delay_to_vnn_ns"] == pytest.approx(found["delay_to_vnn"][corner_name], abs=5e-3)
    assert loop["delay_to_gnd_ns"] == pytest.approx(found["delay_to_gnd"][corner_name], abs=5e-3)
    assert loop["energy_pj"] == pytest.approx(found["energy_cycle"][corner_name], rel=1e-3)
    assert loop["switched"] == 1
    assert loop["boot_low_v"] == pytest.approx(found["boot_low"][corner_name], abs=2e-3)
    if corner_name == "ff_hot":
        assert loop["ivnn_out_vnn_na"] == pytest.approx(found["static_out_vnn"][corner_name], rel=0.03)
        assert loop["ivnn_out_gnd_na"] == pytest.approx(found["static_out_gnd"][corner_name], rel=0.03)


MEASURES = """* chain: ngspice's own measures on the loop's transient
r1 a 0 1
.control
load {raw}
meas tran out_1 trig v(in) val={half} rise=1 targ v(out) val={out_half} fall=1
meas tran out_2 trig v(in) val={half} rise=2 targ v(out) val={out_half} fall=2
meas tran chain_1 trig v(in) val={half} rise=1 targ v(xdut.xboot1.n2) val={half} fall=1
meas tran chain_2 trig v(in) val={half} rise=2 targ v(xdut.xboot1.n2) val={half} fall=2
quit
.endc
.end
"""


@pytest.mark.ngspice
def test_chain_delay_against_ngspice_measures(tmp_path):
    """The delay chain's part of the worse rising edge, from the loop's raw file, against ngspice's own measures of
    IN to switch 1's N2 and of IN to OUT on the same file."""
    corner = kit.corner("tt")
    loop = committed_point(corner, tmp_path / "loop")
    printed = ngspice.run(MEASURES.format(raw=tmp_path / "loop" / "transient.raw", half=corner.vdd / 2,
                                          out_half=corner.params["vnn"] / 2), tmp_path / "measures", "measures")
    worse = 1 if printed["out_1"] >= printed["out_2"] else 2
    assert loop["delay_to_vnn_ns"] == pytest.approx(printed[f"out_{worse}"] * 1e9, abs=1e-3)
    assert loop["chain_to_vnn_ns"] == pytest.approx(printed[f"chain_{worse}"] * 1e9, abs=1e-3)
    assert 0 < loop["chain_to_vnn_ns"] < loop["delay_to_vnn_ns"]


@pytest.mark.ngspice
def test_the_bootstrap_bench_follows_the_table_it_is_given(tmp_path):
    """With Cboost at half its area in the table given, BOOT's simulated low level and the predicted V1 both move
    towards VSS and still agree, which they would not if the post script read the committed table."""
    cells = refine.cells_of(design.TABLE)
    cboost = cells["hipnel_bootsw"]["cboost"]
    side = refine.snap(cboost.w / math.sqrt(2))
    cells["hipnel_bootsw"]["cboost"] = dataclasses.replace(cboost, w=side, l=side)
    runs = {"same": None, "halved": design.table_text("test table", cells, design.islands())}
    found, predicted = {}, {}
    for name, text in runs.items():
        found[name] = signoff_sim(tmp_path / name, ("bootstrap",), "tt", text)
        log = tmp_path / name / "signoff" / "spec" / "bootstrap" / "tt" / "post.log"
        predicted[name] = ngspice.figures(log.read_text())["v1_predicted_v"]
    assert found["halved"]["boot_low"]["tt"] > found["same"]["boot_low"]["tt"] + 0.08
    assert predicted["halved"] > predicted["same"] + 0.08
    assert found["halved"]["boot_prediction"]["tt"] < 15


# THE END CHECK'S READING OF WHAT SIGNOFF LEAVES
VALUES = "row,where,value,unit,netlist\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read_by_row_and_place(tmp_path):
    path = values_file(tmp_path, VALUES + "boot_low,tt,-1.39,V,schematic\nboot_low,ff_hot,-1.41,V,schematic\n"
                                          "low_vdd_switching,ss_cold vdd=1.3 sample 2,1.0,,schematic\n")
    assert refine.read_values(path) == {"boot_low": {"tt": -1.39, "ff_hot": -1.41},
                                        "low_vdd_switching": {"ss_cold vdd=1.3 sample 2": 1.0}}


@pytest.mark.parametrize("text", ["", "name,value\nboot_low,1\n", VALUES + "boot_low,tt,-1.3x,V,schematic\n",
                                  VALUES + "boot_low,tt\n", VALUES + "boot_low,tt,nan,V,schematic\n",
                                  VALUES + ",tt,1,V,schematic\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    with pytest.raises(refine.RefineError, match="values.csv"):
        refine.read_values(values_file(tmp_path, text))


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="values.csv"):
        refine.read_values(tmp_path / "values.csv")


def sample_log(folder, seed, text):
    path = folder / "spec" / "transient" / f"ss_cold_vdd_1.3_sample_{seed}" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_a_sample_without_its_log_or_its_delays_fails(tmp_path):
    values = {"low_vdd_switching": {"ss_cold vdd=1.3 sample 1": 1.0, "ss_cold vdd=1.3 sample 2": 1.0}}
    with pytest.raises(refine.RefineError, match="sample_1"):
        refine.read_samples(values, tmp_path)
    sample_log(tmp_path, 1, "delay_to_vnn_ns = 3.1\ndelay_to_gnd_ns = 4.2\n")
    sample_log(tmp_path, 2, "delay_to_vnn_ns = 3.1\n")
    with pytest.raises(refine.RefineError, match="delay_to_gnd_ns"):
        refine.read_samples(values, tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slower_edge_of_the_samples_in_either_order(order):
    samples = [{"delay_to_vnn_ns": 8.6, "delay_to_gnd_ns": 7.0, "switched": 1.0},
               {"delay_to_vnn_ns": 6.0, "delay_to_gnd_ns": 9.4, "switched": 1.0},
               {"delay_to_vnn_ns": 7.1, "delay_to_gnd_ns": 7.2, "switched": 0.0}][::order]
    assert refine.sample_delays(dict(enumerate(samples, start=1))) == (2, 7.2, 9.4)


def test_no_samples_fails():
    with pytest.raises(refine.RefineError, match="samples"):
        refine.sample_delays({})


FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
(out / "spec").mkdir(parents=True)
{body}
"""


def fake_signoff(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable, body=body))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def every_row(corners, skip=()):
    return VALUES + "".join(f"{row},{corner},1.0,,schematic\n" for names in refine.END_ROWS.values()
                            for row in names for corner in corners if (row, corner) not in skip)


def end_check(tmp_path):
    return refine.end_check(design.TABLE.read_text(), tmp_path / "end", {}, ["tt"])


def test_an_end_check_that_signoff_finds_unmet_fails_with_its_lines(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 'print("row boot_low, missed on the schematic: -1.1 V (at most -1.15) at tt")\n'
                                        'print("row boot_prediction, met on the schematic: 2 % (at most 15) at tt")\n'
                                        "sys.exit(1)")
    with pytest.raises(refine.RefineError, match="exited with 1") as raised:
        end_check(tmp_path)
    assert "row boot_low, missed" in str(raised.value) and "boot_prediction" not in str(raised.value)


def test_an_end_check_without_values_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "pass")
    with pytest.raises(refine.RefineError, match="values.csv"):
        end_check(tmp_path)


def test_an_end_check_that_leaves_a_row_out_fails(tmp_path, monkeypatch):
    text = every_row(["tt"], skip=[("junction_forward", "tt")])
    fake_signoff(tmp_path, monkeypatch, f"(out / 'spec' / 'values.csv').write_text({text!r})")
    with pytest.raises(refine.RefineError, match="junction_forward at tt"):
        end_check(tmp_path)


def test_an_end_check_short_of_its_samples_fails(tmp_path, monkeypatch):
    text = every_row(["tt"]) + "low_vdd_switching,tt vdd=1.3 sample 1,1.0,,schematic\n"
    log = "delay_to_vnn_ns = 3.1\ndelay_to_gnd_ns = 4.2\n"
    fake_signoff(tmp_path, monkeypatch, f"(out / 'spec' / 'values.csv').write_text({text!r})\n"
                                        "run = out / 'spec' / 'transient' / 'tt_vdd_1.3_sample_1'\n"
                                        f"run.mkdir(parents=True)\n(run / 'run.log').write_text({log!r})")
    with pytest.raises(refine.RefineError, match="left 1 samples of low_vdd_switching, not 40"):
        end_check(tmp_path)


def test_an_end_check_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(refine.RefineError, match="signoff is not on PATH"):
        end_check(tmp_path)


def test_the_end_views_carry_the_wiring_and_the_table_given(tmp_path):
    wired = {"hipnel_nls": {"out": 7e-15}, "hipnel_bootsw": {"n1": 15e-15}}
    table, views = refine.end_views(design.TABLE.read_text(), tmp_path, wired)
    assert table.read_text() == design.TABLE.read_text()
    assert "Cwire_out out vss 7e-15" in (views / "cells" / "hipnel_nls.spice").read_text()
    assert "Cwire_n1 n1 vss 1.5e-14" in (views / "cells" / "hipnel_bootsw.spice").read_text()
    assert (views / "benches" / "standby.sp").is_file() and (views / "benches" / "bootstrap.sp").is_file()


def test_a_table_refined_over_itself_names_its_previous_version(tmp_path):
    table = tmp_path / "table.toml"
    first = refine.header(table, table, tmp_path / "report.txt", tmp_path / "wiring.toml")
    assert "from the sizes of the previous version of the device table and the wiring of" in first
    other = refine.header(design.FIRST_CUT, table, tmp_path / "report.txt", tmp_path / "wiring.toml")
    assert "from the sizes of design/first_cut.toml and" in other
