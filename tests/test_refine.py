import dataclasses
import math
import os
import sys
from pathlib import Path

import pytest

from hipnel import ROOT, design, kit, ngspice, placer, refine, spice, values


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


def test_loop_bounds_take_the_rows_limits_and_the_design_margins():
    every = refine.bounds(crossing="sf_m40_caph_1v3")
    found = {item.figure: item for item in every if item.corners != ("sf_m40_caph_1v3",)}
    at_crossing = {item.figure: item for item in every if item.corners == ("sf_m40_caph_1v3",)}
    assert found["peak_1v8_v"].limit == 1.98
    assert found["forward_bias_v"].limit == pytest.approx(0.27 - refine.FORWARD_MARGIN_V)
    assert found["powerup_n1_v"].limit == 0.27 and found["powerup_n1_v"].applies("sf_m40_caph_1v3")
    assert found["low_vdd_switched"].corners == ("ss_cold",)
    assert found["boot_low_v"].limit == pytest.approx(-1.25)
    assert found["low_vdd_delay_ns"].limit == pytest.approx(8.5 - refine.SPREAD_NS)
    assert found["energy_pj"].limit == 7.2 and not found["energy_pj"].applies("sf_m40_caph_1v3")
    assert set(at_crossing) == {"slower_ns"} and at_crossing["slower_ns"].limit == 9.0
    assert "slower_ns" not in {item.figure for item in refine.bounds()}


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
    values = dict(refine.starts(cells), pullup_ratio=7.777, cboost_side=9.123, chain_strength=1.3)
    moved = refine.sized(values, cells)
    assert moved["hipnel_nls"]["pullup"].w == pytest.approx(3.89)
    assert moved["hipnel_bootsw"]["cboost"].w == moved["hipnel_bootsw"]["cboost"].l == pytest.approx(9.12)
    assert moved["hipnel_bootsw"]["inv2n"].l == pytest.approx(0.77)
    for found in moved.values():
        for device in found.values():
            for size in (device.w, device.l):
                assert abs(size / refine.GRID - round(size / refine.GRID)) < 1e-6


def test_a_table_outside_the_bounds_fails_and_writes_nothing(tmp_path):
    table = tmp_path / "start.toml"
    table.write_text(design.TABLE.read_text().replace('[hipnel_nls.pullup]\nmodel = "pfet_g5v0d10v5"\nw = ',
                                                      '[hipnel_nls.pullup]\nmodel = "pfet_g5v0d10v5"\nw = 2'))
    with pytest.raises(refine.RefineError, match="pullup_ratio"):
        refine.loop(refine.cells_of(table), table, {}, [kit.corner("tt")], tmp_path / "runs", 2)
    assert not (tmp_path / "runs" / "tt").exists()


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


def test_search_that_spends_its_budget_without_a_passing_point_gives_the_nearest():
    candidates, chosen = refine.search(stub({"delay_to_vnn_ns": 6.0}), refine.cells_of(design.TABLE), 3, ["tt"],
                                       [bound("delay_to_vnn_ns", "max", 5.0)])
    assert len(candidates) == 3 and not chosen.feasible and chosen.number == 1


@pytest.mark.parametrize("order", [1, -1])
def test_a_point_that_stops_switching_is_never_the_nearest_in_either_order(order):
    """The one that stops switching misses its flag by 1 of its bound; the other misses its delay by 1.2."""
    bounds = [bound("delay_to_vnn_ns", "max", 5.0), refine.Bound("switched", "min", 1, "test", flag=True)]
    found = [refine.judge(1, {}, {}, {"tt": {"energy_pj": 5.0, "delay_to_vnn_ns": 4.0, "switched": 0.0}}, bounds, "tt"),
             refine.judge(2, {}, {}, {"tt": {"energy_pj": 5.0, "delay_to_vnn_ns": 11.0, "switched": 1.0}}, bounds,
                          "tt")][::order]
    assert refine.nearest(found).number == 2


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_is_the_one_of_greatest_least_margin_in_either_order(order):
    found = [candidate(1, 5.0, 5.4), candidate(2, 4.0, 5.1), candidate(3, 3.0, 5.3)][::order]
    assert refine.nearest(found).number == 2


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
@pytest.fixture(scope="module")
def bounded(tmp_path_factory):
    """The loop for three candidate points from the committed sizes at tt, on the extraction of the built layout."""
    folder = tmp_path_factory.mktemp("bounded")
    return refine.loop(refine.cells_of(design.TABLE), design.TABLE, refine.extractions_of(), [kit.corner("tt")],
                       folder, 3, supplies=False, log=None)


@pytest.mark.ngspice
def test_bounded_refinement_at_tt_starts_from_the_committed_point(bounded):
    assert bounded.start.number == 1 and bounded.start.values == refine.starts(refine.cells_of(design.TABLE))
    assert 1 <= len(bounded.candidates) <= 3
    assert bounded.chosen.worst[1] >= bounded.start.worst[1] or bounded.chosen.feasible


@pytest.mark.ngspice
def test_the_committed_point_holds_the_loop_bounds_at_tt(bounded):
    assert bounded.start.feasible, f"the committed point misses: {bounded.start.worst}"


def committed_point(corner, folder, extractions=None, low_vdd=False):
    """The loop's figures of the committed sizes at one corner, from a worker of its own, on the flat schematic with
    the extractions given (none unless given)."""
    cells = refine.cells_of(design.TABLE)
    worker = refine.Worker(corner, folder, cells, design.TABLE, extractions)
    try:
        return worker.evaluate(cells, low_vdd)
    finally:
        worker.close()


def signoff_sim(folder, benches, corner, table_text=None):
    """signoff sim of some benches at one corner on the schematics and benches of a device table (the committed one
    unless given), without mismatch samples."""
    table = spice.write(folder / "table.toml", table_text or design.TABLE.read_text())
    for path, view in spice.views(table).items():
        spice.write(folder / "views" / Path(path).relative_to("build"), view)
    command = ["signoff", "sim", "signoff/hipnel.toml", *benches, "--schematic", "--samples", "0", "-j", "2",
               "--corner", corner, "--out", str(folder / "signoff"), "-D", f"views={folder / 'views'}",
               "-D", f"table={table}"]
    code, _, stderr, log = values.run(command, folder / "signoff", "the test")
    assert code == 0, f"{' '.join(command)} exited with {code}: {stderr[-300:]} (see {log})"
    return values.read(folder / "signoff" / "spec" / "values.csv", netlist="schematic")


BOOT_LOW_MISS = ("miss:tests/test_refine.py::test_loop_figures_against_signoff_sim  (signoff/pending): the loop reads "
                 "BOOT's low level 4.6 mV (tt) and 3.1 mV (ff_hot) lower than the bootstrap bench, where the test "
                 "allows 2 mV")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name", [pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=BOOT_LOW_MISS)),
                                         pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True,
                                                                                        reason=BOOT_LOW_MISS))])
def test_loop_figures_against_signoff_sim(tmp_path, corner_name):
    """The loop's figures of the committed point against `signoff sim` of the transient, bootstrap and static
    benches on the schematic (the loop's flat schematic without an extraction is the same circuit; the bootstrap
    bench's switch beside the shifter moves the time steps, so the delays agree to 5 ps).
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
meas tran chain_1 trig v(in) val={half} rise=1 targ v(xdut.xboot1_n2) val={half} fall=1
meas tran chain_2 trig v(in) val={half} rise=2 targ v(xdut.xboot1_n2) val={half} fall=2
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
    printed = ngspice.run(MEASURES.format(raw=tmp_path / "loop" / "refine" / "transient.raw", half=corner.vdd / 2,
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




# THE LOOP AGAINST THE EXTRACTION (design review, E2)
def extracted_sim(folder, bench, *options):
    """signoff sim of one bench at ss_cold on the extracted netlists of the built layouts, without mismatch."""
    command = ["signoff", "sim", "signoff/hipnel.toml", bench, "--corner", "ss_cold", "--samples", "0", "-j", "2",
               *options, "--out", str(folder)]
    code, _, stderr, log = values.run(command, folder, "the test")
    assert code in (0, 1), f"{' '.join(command)} exited with {code}: {stderr[-300:]} (see {log})"
    return values.read(folder / "spec" / "values.csv", netlist="layout")


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="miss:tests/test_refine.py::test_the_loop_agrees_with_signoff_sim_after_extraction "
                                       "(signoff/pending): the loop reads the 1.3 V edge 5.4% short at the committed "
                                       "point, without wire resistance")
def test_the_loop_agrees_with_signoff_sim_after_extraction(tmp_path):
    """At the committed point and ss_cold, the loop on the flat netlist with the extraction's capacitors against
    `signoff sim` on the extracted netlist with wire resistance: the power-up peak of N1 (the power-up bench, a 3 us
    ramp) within 0.02 V, and the slower edge at 1.3 V within 5%."""
    loop = committed_point(kit.corner("ss_cold"), tmp_path / "loop", refine.extractions_of(), low_vdd=True)
    ramp = extracted_sim(tmp_path / "powerup", "powerup")["powerup_n1"]["ss_cold"]
    edges = extracted_sim(tmp_path / "edge", "transient", "--at", "vdd=1.3")
    slower = max(edges[row]["ss_cold vdd=1.3"] for row in ("delay_to_vnn", "delay_to_gnd"))
    assert loop["powerup_n1_v"] == pytest.approx(ramp, abs=0.02)
    assert loop["low_vdd_delay_ns"] == pytest.approx(slower, rel=0.05)


# N2'S LOAD, A DEVICE THAT IS THERE OR NOT
def with_load(width):
    values = dict(refine.starts(refine.cells_of(design.TABLE)), n2_load=width)
    return refine.sized(values, refine.cells_of(design.TABLE))


@pytest.mark.parametrize("width, present", [(0.0, False), (0.41, False), (0.42, True), (4.0, True)])
def test_n2_load_is_left_out_below_the_least_width(width, present):
    cells = with_load(width)
    assert ("cn2" in cells["hipnel_bootsw"]) is present
    if present:
        assert cells["hipnel_bootsw"]["cn2"] == design.Device("cn2", "nfet_01v8", width, 2.0)
        assert refine.starts(cells)["n2_load"] == width
    else:
        assert refine.starts(cells)["n2_load"] == 0.0


def test_the_switch_schematic_writes_n2_load_only_where_the_table_has_it():
    with_cn2 = spice.render("hipnel_bootsw.spice.j2", "hipnel_bootsw", devices=with_load(4.0)["hipnel_bootsw"])
    without = spice.render("hipnel_bootsw.spice.j2", "hipnel_bootsw", devices=with_load(0.0)["hipnel_bootsw"])
    added = [line for line in with_cn2.splitlines() if line not in without.splitlines()]
    assert "CN2" not in without
    assert [line for line in added if not line.startswith("*")] == [
        "XCN2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


@pytest.mark.parametrize("width", [0.0, 4.0])
def test_the_switch_floorplan_draws_the_load_well_only_with_n2_load(tmp_path, width):
    from hipnel import layout
    table = tmp_path / "table.toml"
    table.write_text(design.table_text("test table", with_load(width), design.islands()))
    plan = layout.plan("hipnel_bootsw", table)
    loads = [shape for shape in plan.drawing.instances if shape["name"] == "xcn2"]
    assert len(loads) == (1 if width else 0)
    if not width:
        # as tall as the floorplan drawn without the load's well at all
        text = (placer.FLOORPLANS / "hipnel_bootsw.toml").read_text()
        start = text.index("# N2'S LOAD")
        folder = tmp_path / "floorplans"
        folder.mkdir()
        (folder / "hipnel_bootsw.toml").write_text(text[:start] + text[text.index("# MP2 IN ITS OWN", start):])
        assert plan.height == layout.plan("hipnel_bootsw", table, folder).height


@pytest.mark.ngspice
def test_a_worker_loads_its_decks_again_when_n2_load_comes_and_goes(tmp_path):
    worker = refine.Worker(kit.corner("tt"), tmp_path, with_load(0.0))
    try:
        figures = [worker.evaluate(with_load(width), static=False) for width in (0.0, 4.0, 0.0)]
    finally:
        worker.close()
    assert worker.loads == 6
    assert figures[1]["energy_pj"] > figures[0]["energy_pj"] + 0.3
    assert figures[2]["energy_pj"] == pytest.approx(figures[0]["energy_pj"], rel=1e-9)
