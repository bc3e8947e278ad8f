import os
import sys

import pytest

from hipnel import crossings, design, kit, rounds

# WHAT SIGNOFF LEAVES
VALUES = "row,where,value,unit,netlist\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read_by_row_and_place(tmp_path):
    path = values_file(tmp_path, VALUES + "boot_low,tt,-1.39,V,layout\nboot_low,ff_hot,-1.41,V,layout\n"
                                          "low_vdd_switching,ss_cold vdd=1.3 sample 2,1.0,,layout\n")
    assert rounds.read_values(path) == {"boot_low": {"tt": -1.39, "ff_hot": -1.41},
                                        "low_vdd_switching": {"ss_cold vdd=1.3 sample 2": 1.0}}


@pytest.mark.parametrize("text", ["", "name,value\nboot_low,1\n", VALUES + "boot_low,tt,-1.3x,V,layout\n",
                                  VALUES + "boot_low,tt\n", VALUES + "boot_low,tt,nan,V,layout\n",
                                  VALUES + ",tt,1,V,layout\n", VALUES + "boot_low,tt,-1.3,V,schematic\n"])
def test_a_garbled_values_file_or_one_off_the_extraction_fails(tmp_path, text):
    with pytest.raises(rounds.RoundError, match="values.csv"):
        rounds.read_values(values_file(tmp_path, text))


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(rounds.RoundError, match="values.csv"):
        rounds.read_values(tmp_path / "values.csv")


def sample_log(folder, seed, text):
    path = folder / "spec" / "transient" / f"ss_cold_vdd_1.3_sample_{seed}" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_a_sample_without_its_log_or_its_delays_fails(tmp_path):
    values = {"low_vdd_switching": {"ss_cold vdd=1.3 sample 1": 1.0, "ss_cold vdd=1.3 sample 2": 1.0}}
    with pytest.raises(rounds.RoundError, match="sample_1"):
        rounds.read_samples(values, tmp_path)
    sample_log(tmp_path, 1, "delay_to_vnn_ns = 3.1\ndelay_to_gnd_ns = 4.2\n")
    sample_log(tmp_path, 2, "delay_to_vnn_ns = 3.1\n")
    with pytest.raises(rounds.RoundError, match="delay_to_gnd_ns"):
        rounds.read_samples(values, tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slower_edge_of_the_samples_in_either_order(order):
    samples = [{"delay_to_vnn_ns": 8.6, "delay_to_gnd_ns": 7.0, "switched": 1.0},
               {"delay_to_vnn_ns": 6.0, "delay_to_gnd_ns": 9.4, "switched": 1.0},
               {"delay_to_vnn_ns": 7.1, "delay_to_gnd_ns": 7.2, "switched": 0.0}][::order]
    assert rounds.sample_delays(dict(enumerate(samples, start=1))) == (2, 7.2, 9.4)


def test_no_samples_fails():
    with pytest.raises(rounds.RoundError, match="samples"):
        rounds.sample_delays({})


# THE CHECK AFTER EXTRACTION, WITH A STAND-IN FOR SIGNOFF
FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
(out / "spec").mkdir(parents=True)
run = out.name
{body}
"""


def fake_signoff(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable, body=body))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


CORNERS = ("tt", "ss_cold", "ff_hot")


def every_row(skip=()):
    return VALUES + "".join(f"{row},{corner},0.1,,layout\n" for names in rounds.END_ROWS.values()
                            for row in names for corner in CORNERS if (row, corner) not in skip)


SAMPLES = "".join(f"low_vdd_switching,ss_cold vdd=1.3 sample {seed},1.0,,layout\n" for seed in range(1, 41))
SAMPLE_LOGS = ("for seed in range(1, 41):\n"
               "    run = out / 'spec' / 'transient' / f'ss_cold_vdd_1.3_sample_{seed}'\n"
               "    run.mkdir(parents=True)\n"
               "    (run / 'run.log').write_text(f'delay_to_vnn_ns = 5.0\\ndelay_to_gnd_ns = {7 + seed / 20}\\n')\n")
EDGES = (VALUES + "delay_to_vnn,ss_cold vdd=1.3,7.1,ns,layout\ndelay_to_gnd,ss_cold vdd=1.3,7.9,ns,layout\n"
         "delay_to_vnn,sf_m40_caph_1v3 vdd=1.3,8.2,ns,layout\ndelay_to_gnd,sf_m40_caph_1v3 vdd=1.3,8.8,ns,layout\n")


def signoff_body(values, samples=SAMPLES, edges=EDGES, code=0, printed=""):
    """A stand-in for the three runs of the check: the rows, the samples and the 1.3 V edges, told apart by their
    --out folder's name."""
    return (f"if run == 'low_vdd':\n    (out / 'spec' / 'values.csv').write_text({edges!r})\n    sys.exit(0)\n"
            f"if run == 'samples':\n    (out / 'spec' / 'values.csv').write_text({VALUES + samples!r})\n"
            + "".join("    " + line + "\n" for line in SAMPLE_LOGS.splitlines()) + "    sys.exit(0)\n"
            f"(out / 'spec' / 'values.csv').write_text({values!r})\nprint({printed!r})\nsys.exit({code})")


def checked(tmp_path):
    views = rounds.Views(design.TABLE, tmp_path / "views", tmp_path / "extracted")
    return rounds.check(views, tmp_path / "check", "sf_m40_caph_1v3", 2)


def test_a_check_reads_the_rows_the_samples_and_the_edges(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, signoff_body(every_row()))
    found = checked(tmp_path)
    assert found.met and len(found.samples) == 40
    assert found.edges == {"ss_cold": 7.9, "sf_m40_caph_1v3": 8.8}
    assert rounds.sample_delays(found.samples) == (40, 7.05, 9.0)


def test_a_check_with_a_missed_row_is_recorded_not_met(tmp_path, monkeypatch):
    printed = "row junction_forward, missed after extraction: 0.36 V (at most 0.3) at ss_cold"
    fake_signoff(tmp_path, monkeypatch, signoff_body(every_row(), code=1, printed=printed))
    found = checked(tmp_path)
    assert not found.met and found.missed == [printed]


def test_a_check_that_signoff_cannot_run_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, signoff_body(every_row(), code=2, printed="SIGNOFF ERROR"))
    with pytest.raises(rounds.RoundError, match="exited with 2"):
        checked(tmp_path)


def test_a_check_that_leaves_a_row_out_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, signoff_body(every_row(skip=[("powerup_n1", "ff_hot")])))
    with pytest.raises(rounds.RoundError, match="powerup_n1 at ff_hot"):
        checked(tmp_path)


def test_a_check_short_of_its_samples_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, signoff_body(every_row(), samples=SAMPLES.split("\n", 1)[1]))
    with pytest.raises(rounds.RoundError, match="left 39 samples of low_vdd_switching, not 40"):
        checked(tmp_path)


def test_a_check_without_the_crossing_edge_fails(tmp_path, monkeypatch):
    edges = "\n".join(EDGES.splitlines()[:3]) + "\n"
    fake_signoff(tmp_path, monkeypatch, signoff_body(every_row(), edges=edges))
    with pytest.raises(rounds.RoundError, match="no delay at sf_m40_caph_1v3 vdd=1.3"):
        checked(tmp_path)


def test_a_check_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(rounds.RoundError, match="signoff is not on PATH"):
        checked(tmp_path)


# THE DESIGN MARGINS
def check_with(forward=0.25, energy=7.0, slowest=8.4, crossing=8.9):
    values = {"junction_forward": {"tt": 0.2, "ss_cold": forward, "ff_hot": 0.1},
              "energy_cycle": {"tt": 6.9, "ss_cold": energy, "ff_hot": 6.5}}
    samples = {1: {"delay_to_vnn_ns": 5.0, "delay_to_gnd_ns": 7.0}, 2: {"delay_to_vnn_ns": slowest,
                                                                         "delay_to_gnd_ns": 6.0}}
    return rounds.Check([], True, [], values, samples, {"ss_cold": 7.5, "sf_m40_caph_1v3": crossing})


@pytest.mark.parametrize("field, inside, past", [("forward", 0.27, 0.2701), ("energy", 7.2, 7.201),
                                                 ("slowest", 8.5, 8.501), ("crossing", 9.0, 9.001)])
def test_each_design_margin_just_past_its_value_misses(field, inside, past):
    assert all(margin.holds for margin in rounds.margins(check_with(**{field: inside})))
    missed = [margin for margin in rounds.margins(check_with(**{field: past})) if not margin.holds]
    assert len(missed) == 1 and missed[0].value == past


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_place_of_a_margin_in_either_order(order):
    points = dict([("tt", 0.21), ("ss_cold", 0.26), ("ff_hot", 0.23)][::order])
    assert rounds.worst(points) == ("ss_cold", 0.26)


def test_the_crossings_junction_margin_reads_the_sweep():
    stress_at = [crossing for crossing in crossings.crossings() if crossing.vdd == crossings.STRESS_VDD]
    judged = [crossings.judge(crossing, {"switched": 1.0, "junction_forward": 0.26 + 0.02 * (index == 3)})
              for index, crossing in enumerate(stress_at)]
    margin = rounds.margins(check_with(), judged)[-1]
    assert margin.where == stress_at[3].name and margin.value == pytest.approx(0.28) and not margin.holds


def test_a_sweep_without_the_junction_at_a_crossing_fails():
    stress_at = [crossing for crossing in crossings.crossings() if crossing.vdd == crossings.STRESS_VDD]
    judged = [crossings.judge(crossing, {"switched": 1.0}) for crossing in stress_at]
    with pytest.raises(rounds.RoundError, match="no junction_forward at"):
        rounds.margins(check_with(), judged)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_crossing_at_1v3_in_either_order(order):
    at = [crossing for crossing in crossings.crossings() if crossing.vdd == 1.3][:3]
    held = {"switched": 1.0, "delay_to_vnn": 6.0, "delay_agreement": 10, "energy_cycle": 6.0, "out_vnn_level": 1,
            "out_gnd_level": 1}
    judged = [crossings.judge(at[0], dict(held, delay_to_gnd=9.5)), crossings.judge(at[1], dict(held, delay_to_gnd=8.0)),
              crossings.judge(at[2], dict(held, delay_to_gnd=7.0))][::order]
    assert rounds.worst_crossing(judged) == at[0]


@pytest.mark.parametrize("count", [0, rounds.ROUNDS + 1])
def test_a_count_of_rounds_outside_its_range_fails(count):
    with pytest.raises(rounds.RoundError, match="rounds lie outside"):
        rounds.run(count)


def test_the_committed_views_are_the_built_ones():
    views = rounds.committed()
    assert views.defines() == ["views=build", f"table={design.TABLE.relative_to(design.TABLE.parents[1])}"]
    assert kit.corner("ss_cold").name in [corner.name for corner in kit.corners()]


# WHAT SIGNOFF PRINTED OF EACH ROW
PRINTED = """row out_vnn_level, met: 0.00193863 mV (at most 50) at ff_hot; 3 values from 1.7e-05 to 0.0019386
row junction_forward, missed: 0.35979 V (at most 0.3) at ss_cold; 3 values from 0.32204 to 0.35979, 3 outside
row vdd_1v0_switching, missed: 0 (at least 1) at tt vdd=1.0; 3 values from 0 to 1, 2 outside
row energy_tt, measured: 7.9063 pJ (no limit) at tt
row boot_low, met on the schematic: -1.3 V (at most -1.15) at tt
"""


def test_only_binding_rows_that_signoff_did_not_find_met_are_unmet():
    assert rounds.unmet(PRINTED) == [PRINTED.splitlines()[1]]


def test_a_row_line_that_cannot_be_read_fails():
    with pytest.raises(rounds.RoundError, match="cannot read signoff's line"):
        rounds.unmet(PRINTED + "row boot_low at tt\n")


def test_a_signoff_that_exits_with_an_error_names_the_rows_it_did_not_find_met(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, f"print({PRINTED!r})\nsys.exit(2)")
    with pytest.raises(rounds.RoundError, match="exited with 2") as raised:
        rounds.signoff(["signoff", "sim", "--out", str(tmp_path / "out")], tmp_path / "out", "the test")
    said = str(raised.value)
    assert "row junction_forward, missed" in said and "row vdd_1v0_switching, missed" in said
    assert "out_vnn_level" not in said and "energy_tt" not in said and "boot_low" not in said
