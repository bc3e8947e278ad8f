"""The corner-crossing sweep's configuration, its reading of what signoff sim leaves, its verdicts and its document."""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hipnel import ROOT, crossings, kit, measure

GOOD = {"delay_to_vnn": 3.0, "delay_to_gnd": 3.5, "delay_agreement": 0.0, "energy_cycle": 6.5,
        "out_vnn_level": 1e-5, "out_gnd_level": 1e-5, "vdd_1v0_switching": 1.0, "energy_tt": 6.5}
GOOD_STRESS = {"junction_forward": 0.25, "stress_5v0": 4.9, "stress_1v8": 1.7}
UNITS = {"delay_to_vnn": "ns", "delay_to_gnd": "ns", "delay_agreement": "ps", "energy_cycle": "pJ", "energy_tt": "pJ",
         "out_vnn_level": "mV", "out_gnd_level": "mV", "vdd_1v0_switching": "", "junction_forward": "V",
         "stress_5v0": "V", "stress_1v8": "V"}


def sweep_files(folder, changed=None, dropped=(), netlist="layout"):
    """The two values.csv files of a sweep in which every crossing holds, but for the changes: {crossing: {row:
    value or None to leave the row out}}; the crossings in dropped have no line at all."""
    changed = changed or {}
    paths = []
    for vdd in crossings.SUPPLIES:
        lines = ["row,where,value,unit,netlist"]
        for crossing in crossings.crossings():
            if crossing.vdd != vdd or crossing.name in dropped:
                continue
            figures = dict(GOOD, **(GOOD_STRESS if "stress" in crossing.benches else {}))
            figures.update(changed.get(crossing.name, {}))
            lines += [f"{row},{crossing.name} vdd={vdd:g},{value!r},{UNITS[row]},{netlist}"
                      for row, value in figures.items() if value is not None]
        path = Path(folder) / f"vdd_{vdd:g}" / "values.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def judged(tmp_path, changed=None, **extra):
    return {verdict.crossing.name: verdict
            for verdict in crossings.verdicts(crossings.read(sweep_files(tmp_path, changed, **extra)))}


def test_forty_crossings_each_named_by_process_temperature_passives_and_supply():
    names = [crossing.name for crossing in crossings.crossings()]
    assert len(names) == len(set(names)) == 40
    assert crossings.Crossing("sf", -40, "low", 1.3).name == "sf_m40_capl_1v3"
    assert crossings.Crossing("ff", 125, "high", 1.5).name == "ff_125_caph_1v5"


def test_the_configuration_holds_each_crossing_as_a_corner(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(crossings.config_text())
    table = tomllib.loads(path.read_text())
    assert table["include"] == "signoff/hipnel.toml"
    corners = {corner.name: corner for corner in kit.corners(path)}
    assert len(corners) == 40
    corner = corners["fs_125_caph_1v3"]
    assert (corner.process, corner.temp, corner.cap, corner.vdd) == ("fs", 125, "high", 1.3)
    assert corner.params == {"vnn": -3.3, "cload": 2e-13}
    assert all(entry["res"] == entry["cap"] for entry in table["corner"])


def test_the_sweep_runs_stress_at_1v5_only_and_leaves_one_core():
    runs = crossings.commands(7)
    assert [out.name for _, out in runs] == ["vdd_1v5", "vdd_1v3"]
    at_1v5, at_1v3 = (command for command, _ in runs)
    assert at_1v5[3:6] == ["transient", "levels", "stress"] and "stress" not in at_1v3
    assert at_1v5[at_1v5.index("--at") + 1] == "vdd=1.5" and at_1v3[at_1v3.index("--at") + 1] == "vdd=1.3"
    assert len(at_1v5[at_1v5.index("--corner") + 1].split(",")) == 20
    assert at_1v3[at_1v3.index("-j") + 1] == "7"


def test_every_crossing_holds_in_a_good_sweep(tmp_path):
    found = judged(tmp_path)
    assert len(found) == 40 and not any(verdict.fails or verdict.near for verdict in found.values())
    assert found["tt_m40_capl_1v5"].least.row == "stress_5v0"        # 0.6 of 5.5 V, the least share


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="No such file"):
        crossings.read([tmp_path / "values.csv"])


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\ndelay_to_vnn,tt_m40_capl_1v5 vdd=1.5,fast,ns,layout\n",
                                  "delay_to_vnn,tt_m40_capl_1v5 vdd=1.5,3.0,ns,layout\n", ""])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.read([path])


def test_a_crossing_that_the_table_lacks_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="sf_m40_caph_1v3"):
        crossings.read(sweep_files(tmp_path, dropped=("sf_m40_caph_1v3",)))


def test_a_figure_off_the_extracted_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="not taken on the layout netlist"):
        crossings.read(sweep_files(tmp_path, netlist="schematic"))


def test_a_value_at_another_supply_than_the_crossings_fails(tmp_path):
    paths = sweep_files(tmp_path)
    paths[0].write_text(paths[0].read_text().replace("tt_m40_capl_1v5 vdd=1.5", "tt_m40_capl_1v5 vdd=1"))
    with pytest.raises(crossings.CrossingError, match="off the crossing's supply"):
        crossings.read(paths)


def test_a_point_that_is_no_crossing_fails(tmp_path):
    paths = sweep_files(tmp_path)
    paths[1].write_text(paths[1].read_text() + "energy_cycle,ss_cold,6.8,pJ,layout\n")
    with pytest.raises(crossings.CrossingError, match="not a crossing"):
        crossings.read(paths)


@pytest.mark.parametrize("row, value", [("delay_to_vnn", 10.001), ("energy_cycle", 8.001),
                                        ("junction_forward", 0.3001), ("out_gnd_level", 50.01)])
def test_a_figure_just_past_its_limit_is_a_miss(tmp_path, row, value):
    verdict = judged(tmp_path, {"ss_m40_capl_1v5": {row: value}})["ss_m40_capl_1v5"]
    assert verdict.fails and verdict.state == "fails"
    assert {mark.row: mark.status for mark in verdict.marks}[row] == "missed"


@pytest.mark.parametrize("row, value", [("delay_to_vnn", 9.999), ("energy_cycle", 7.999)])
def test_a_figure_just_inside_its_limit_is_near_not_missed(tmp_path, row, value):
    verdict = judged(tmp_path, {"ss_m40_capl_1v5": {row: value}})["ss_m40_capl_1v5"]
    assert not verdict.fails and verdict.near and verdict.state == "near a limit"


def test_a_delay_of_exactly_zero_does_not_pass(tmp_path):
    verdict = judged(tmp_path, {"ff_125_caph_1v3": {"delay_to_gnd": 0.0}})["ff_125_caph_1v3"]
    assert verdict.fails
    mark = {mark.row: mark for mark in verdict.marks}["delay_to_gnd"]
    assert mark.status == "missed" and mark.margin is None


def test_a_crossing_that_never_switched_does_not_pass(tmp_path):
    verdict = judged(tmp_path, {"sf_m40_caph_1v3": {"vdd_1v0_switching": 0.0}})["sf_m40_caph_1v3"]
    assert verdict.fails and verdict.state == "stopped switching"
    assert {mark.row: mark.status for mark in verdict.marks}["delay_to_vnn"] == "missed"


def test_a_crossing_without_its_switched_figure_does_not_pass(tmp_path):
    verdict = judged(tmp_path, {"sf_m40_caph_1v3": {"vdd_1v0_switching": None}})["sf_m40_caph_1v3"]
    assert verdict.fails and verdict.state == "switching not measured"


def test_a_row_that_values_csv_lacks_is_read_from_the_runs_log(tmp_path):
    paths = sweep_files(tmp_path, {"tt_125_caph_1v3": {"delay_agreement": None}})
    log = paths[1].parent / "transient" / "tt_125_caph_1v3_vdd_1.3" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("switched = 1\nenergy_pj = 6.5000\ndelay_disagreement_ps = 21.000\n")
    found, logged = crossings.read(paths)
    assert found["tt_125_caph_1v3"]["delay_agreement"] == 21.0
    assert logged == {("tt_125_caph_1v3", "delay_agreement"): log}
    verdict = {verdict.crossing.name: verdict for verdict in crossings.verdicts((found, logged))}["tt_125_caph_1v3"]
    mark = {mark.row: mark for mark in verdict.marks}["delay_agreement"]
    assert mark.status == "missed" and mark.why == "read from the run's log" and verdict.fails


def test_a_row_is_not_read_from_the_log_of_a_run_that_tells_of_an_error(tmp_path):
    paths = sweep_files(tmp_path, {"tt_125_caph_1v3": {"delay_agreement": None}})
    folder = paths[1].parent / "transient" / "tt_125_caph_1v3_vdd_1.3"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("switched = 1\ndelay_disagreement_ps = 0.000\n")
    (folder / "run.log").write_text("Error: measure  vnn_second  failed\n")
    found, logged = crossings.read(paths)
    assert "delay_agreement" not in found["tt_125_caph_1v3"] and not logged


def test_a_row_left_without_a_value_does_not_pass(tmp_path):
    verdict = judged(tmp_path, {"fs_125_capl_1v5": {"junction_forward": None}})["fs_125_capl_1v5"]
    assert verdict.fails and verdict.least.row == "junction_forward" and verdict.least.status == "not measured"


@pytest.mark.parametrize("first, second", [("ss_m40_capl_1v5", "ff_125_caph_1v5"),
                                           ("ff_125_caph_1v5", "ss_m40_capl_1v5")])
def test_worst_first_with_unequal_margins_in_both_orders(tmp_path, first, second):
    found = judged(tmp_path, {first: {"energy_cycle": 7.95}, second: {"energy_cycle": 7.5}})
    ranked = [verdict.crossing.name for verdict in crossings.worst_first(list(found.values()))]
    assert ranked[:2] == [first, second]


@pytest.mark.parametrize("stopped, late", [("sf_m40_caph_1v3", "ss_m40_capl_1v3"),
                                           ("ss_m40_capl_1v3", "sf_m40_caph_1v3")])
def test_a_crossing_that_stopped_switching_comes_before_one_that_missed_a_row(tmp_path, stopped, late):
    found = judged(tmp_path, {stopped: {"vdd_1v0_switching": 0.0, "delay_to_gnd": 4.0},
                              late: {"delay_to_gnd": 30.0}})
    ranked = [verdict.crossing.name for verdict in crossings.worst_first(list(found.values()))]
    assert ranked[:2] == [stopped, late]


def test_the_document_heads_with_the_failing_and_near_crossings_worst_first(tmp_path):
    found = judged(tmp_path, {"sf_m40_caph_1v3": {"vdd_1v0_switching": 0.0}, "ss_m40_capl_1v5": {"energy_cycle": 7.5},
                              "ff_125_caph_1v5": {"delay_to_vnn": 12.0}})
    text = crossings.document(list(found.values()), crossings.commands(7), "0123abc", 60)
    assert "| ff_125_caph_1v5 | fails | -2 (-20.0%), missed | delay_to_vnn | 12 ns |" in text
    head = text.split("## Crossings that fail")[1].split("## Figures")[0]
    named = re.findall(r"^\| (\w+_\dv\d) \|", head, re.M)
    assert named == ["sf_m40_caph_1v3", "ff_125_caph_1v5", "ss_m40_capl_1v5"]
    assert "on commit 0123abc, in 60 s" in text and "signoff sim signoff/crossings.toml" in text


def test_the_kit_shifts_of_sf_are_the_fast_nmos_and_the_slow_pmos():
    """Read by hand from parameters_fet_sf.spice: sw_vth0 -0.045 and sw_u0 1.05 for nfet_g5v0d10v5, sw_vth0 -0.08 and
    sw_u0 0.9 for pfet_g5v0d10v5."""
    found = kit.shifts("sf")
    assert float(found["nfet_g5v0d10v5"]["vth0"]) == pytest.approx(-0.045)
    assert float(found["nfet_g5v0d10v5"]["u0"]) == pytest.approx(1.05)
    assert float(found["pfet_g5v0d10v5"]["vth0"]) == pytest.approx(-0.08)
    assert float(found["pfet_g5v0d10v5"]["u0"]) == pytest.approx(0.9)
    lines = crossings.shift_lines(processes=("sf",))
    assert "| sf | nfet_g5v0d10v5 | -45 | 1.05 | 1.15 | fast NMOS |" in lines
    assert "| sf | pfet_g5v0d10v5 | -80 | 0.9 | 0.8 | slow PMOS |" in lines


def test_the_kit_shifts_of_a_process_without_a_parameter_file_fail():
    with pytest.raises(kit.KitError, match="parameters_fet_nokit.spice"):
        kit.shifts("nokit")


# THE COMMITTED DOCUMENT
def committed_rows():
    """The committed document's figures, {crossing: {column: text}}."""
    text = (ROOT / "doc" / "crossings.md").read_text()
    table = text.split("## Figures at every crossing")[1].split("\n## ")[0]
    lines = [line for line in table.splitlines() if line.startswith("| ")]
    header = [word.strip() for word in lines[0].strip("|").split("|")]
    return {words[0]: dict(zip(header, words)) for words in
            ([word.strip() for word in line.strip("|").split("|")] for line in lines[1:])}


def test_every_failing_crossing_of_the_document_has_its_pending_row():
    failing = {name for name, row in committed_rows().items() if row["state"] not in ("holds", "near a limit")}
    pending = (ROOT / "signoff" / "pending").read_text()
    listed = set(re.findall(r"^build:study:corner_crossings:(\S+)", pending, re.M))
    assert listed == failing
    assert bool(failing) == bool(re.search(r"^build:study:corner_crossings\s", pending, re.M))


@pytest.mark.ngspice
@pytest.mark.magic
def test_a_delay_of_the_document_against_a_crossing_detection_on_the_raw_file(tmp_path):
    """One crossing of the committed document run again through signoff sim on the extracted shifter, and both of
    its delays found on the raw file by the project's own crossing detection, to 2 ps: the two edges lie 0.5 ns or
    more apart, so a swapped edge or a cycle read as the other shows."""
    # the crossing of the committed document whose two edges lie furthest apart (0.98 ns)
    name, vdd = "sf_m40_caph_1v3", 1.3
    row = committed_rows()[name]
    out = tmp_path / "run"
    command = ["signoff", "sim", "signoff/crossings.toml", "transient", "--corner", name, "--at", f"vdd={vdd:g}",
               "--samples", "0", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    raws = sorted((out / "spec" / "transient").glob("*/transient.raw"))
    assert len(raws) == 1, done.stdout + done.stderr
    delays = measure.bench_delays(measure.read(raws[0], measure.TRACES))
    to_vnn = max(delays["vnn_first"], delays["vnn_second"]) * 1e9
    to_gnd = max(delays["gnd_first"], delays["gnd_second"]) * 1e9
    assert abs(to_vnn - to_gnd) > 0.5
    assert float(row["to VNN (ns)"]) == pytest.approx(to_vnn, abs=0.002)
    assert float(row["to Gnd (ns)"]) == pytest.approx(to_gnd, abs=0.002)


def test_a_sweep_without_its_record_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="No such file"):
        crossings.written(tmp_path / "crossings.md", tmp_path)
    (tmp_path / crossings.RECORD).write_text('{"commit": "0123abc", "runs": [{"command": "signoff sim"}]}')
    with pytest.raises(crossings.CrossingError, match="cannot read the record"):
        crossings.written(tmp_path / "crossings.md", tmp_path)
    assert not (tmp_path / "crossings.md").exists()


@pytest.mark.parametrize("energy, delay, least", [(7.9, 9.5, "energy_cycle"), (7.6, 9.9, "delay_to_vnn")])
def test_the_least_margin_of_a_crossing_in_both_orders(tmp_path, energy, delay, least):
    verdict = judged(tmp_path, {"tt_125_capl_1v3": {"energy_cycle": energy, "delay_to_vnn": delay}})["tt_125_capl_1v3"]
    assert verdict.least.row == least and verdict.near


def fake_signoff(tmp_path, monkeypatch, code):
    """A signoff on PATH that prints a line and exits with the code given, leaving no values."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}\nimport sys\nprint('row delay_to_vnn, missed')\nsys.exit({code})\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_sweep_whose_signoff_exits_with_an_error_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 2)
    with pytest.raises(crossings.CrossingError, match="exited with 2"):
        crossings.sweep(1, folder=tmp_path / "sweep")


def test_a_sweep_whose_signoff_misses_rows_goes_on_and_its_missing_values_fail(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 1)
    runs, _ = crossings.sweep(1, folder=tmp_path / "sweep")
    assert [out.name for _, out in runs] == ["vdd_1v5", "vdd_1v3"]
    assert "row delay_to_vnn, missed" in (tmp_path / "sweep" / "vdd_1v3.log").read_text()
    with pytest.raises(crossings.CrossingError, match="No such file"):
        crossings.read([out / "spec" / "values.csv" for _, out in runs])


def test_a_sweep_without_signoff_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(crossings.CrossingError, match="signoff is not on PATH"):
        crossings.sweep(1, folder=tmp_path / "sweep")
