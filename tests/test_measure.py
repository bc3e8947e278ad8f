import os
import shutil
import subprocess
import sys

import numpy
import pytest

from hipnel import ROOT, measure, ngspice

POST = ROOT / "benches" / "transient_post.py"
VDD, VNN = 1.5, -3.3
NS = 1e-9

CROSSING_DECK = """* crossings of two PWL sources
va a 0 pwl(0 0 2n 1 4n 1 5n 0 8n 0 9n 1 12n 1 16n 0)
vb b 0 pwl(0 0 3n 0 4n 2 7n 2 7.5n 0 10n 0 14n 2)
ra a 0 1k
rb b 0 1k
.tran 10p 16n
.meas tran a_rise_second when v(a)=0.25 rise=2
.meas tran a_fall_first when v(a)=0.25 fall=1
.meas tran b_fall_first when v(b)=0.5 fall=1
.meas tran rise_delay trig v(a) val=0.25 rise=2 targ v(b) val=0.5 rise=2
.meas tran fall_delay trig v(a) val=0.25 fall=1 targ v(b) val=0.5 fall=1
.control
run
write crossings.raw v(a) v(b)
.endc
.end
"""

# The transient bench with each source charging its own capacitor while IN is high and the capacitor emptied to
# ground while IN is low, so that each cycle draws C V^2 from each source. The VNN capacitor stands in for OUT.
CAPACITORS = """.param vdd=1.5 vnn=-3.3
scharge vdd top in 0 high
sempty top 0 0 in low
ctop top 0 1p
snegative vnn out in 0 high
sground out 0 0 in low
cout out 0 1p
.model high sw vt=0.75 ron=1k roff=1e12
.model low sw vt=-0.75 ron=1k roff=1e12"""


def capacitor_deck(stuck=False):
    bench = (ROOT / "benches" / "transient.sp").read_text()
    lines = [line for line in bench.splitlines() if not line.startswith(("xdut ", "cout "))]
    assert len(lines) == len(bench.splitlines()) - 2, "the bench no longer has its xdut and cout lines"
    load = CAPACITORS.replace("snegative vnn out in 0 high", "snegative vnn out 0 0 high") if stuck else CAPACITORS
    return "\n".join([lines[0], load, *lines[1:]]) + "\n"


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def bench_traces(delays=(2 * NS,) * 4, vnn_offset=0.0, gnd_offset=0.0):
    """Hand-made bench waveforms on a 10 ps grid: IN as in the bench, and OUT ramping over 200 ps, a given delay after
    each IN crossing, to VNN or Gnd plus an offset."""
    time = numpy.linspace(0, 210 * NS, 21001)
    starts = [10 * NS, 60 * NS, 110 * NS, 160 * NS]
    ramp = 0.1 * NS
    source_times, source_values, output_times, output_values = [0.0], [0.0], [0.0], [gnd_offset]
    for index, (start, lag) in enumerate(zip(starts, delays)):
        rising = index % 2 == 0
        source_times += [start, start + ramp]
        source_values += [0.0, VDD] if rising else [VDD, 0.0]
        middle = start + ramp / 2 + lag
        output_times += [middle - ramp, middle + ramp]
        output_values += [gnd_offset, VNN + vnn_offset] if rising else [VNN + vnn_offset, gnd_offset]
    zeros = numpy.zeros_like(time)
    return {"time": time, "v(in)": numpy.interp(time, source_times, source_values),
            "v(out)": numpy.interp(time, output_times, output_values), "v(vdd)": zeros + VDD, "v(vnn)": zeros + VNN,
            "i(vsupply)": zeros, "i(vneg)": zeros}


@pytest.fixture(scope="module")
def capacitor_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitors")
    ngspice.run(capacitor_deck(), folder, name="run")
    return folder


# HAND-MADE WAVEFORMS
def test_crossings_of_a_hand_made_waveform():
    time = numpy.array([0, 1, 3, 4, 6, 7]) * NS
    wave = numpy.array([0, 4, 4, 1, -1, 3])
    assert measure.crossings(time, wave, 1.5, "rise") == pytest.approx([0.375 * NS, 6.625 * NS], rel=1e-12)
    assert measure.crossings(time, wave, 1.5, "fall") == pytest.approx([(3 + 2.5 / 3) * NS], rel=1e-12)
    with pytest.raises(measure.MeasureError, match="unknown edge"):
        measure.crossings(time, wave, 1.5, "up")


def test_delay_counts_the_trigger_and_takes_the_first_target_after_it():
    time = numpy.linspace(0, 10 * NS, 10001)
    trigger = numpy.interp(time, numpy.array([0, 1, 3, 4, 6, 7, 10]) * NS, [0, 4, 4, 1, -1, 3, 3])
    falls = numpy.array([0.2, 1.0, 2.0, 7.0, 9.0]) * NS
    corners = sorted([*falls - 0.1 * NS, *falls + 0.1 * NS])
    target = numpy.interp(time, corners, [1, 0] * 5)
    trigger_rise, target_fall = (trigger, 1.5, "rise"), (target, 0.5, "fall")
    assert measure.delay(time, trigger_rise, target_fall) == pytest.approx(0.625 * NS, rel=1e-9)
    assert measure.delay(time, trigger_rise, target_fall, 2) == pytest.approx(0.375 * NS, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="fewer than 3"):
        measure.delay(time, trigger_rise, target_fall, 3)
    with pytest.raises(measure.MeasureError, match="never passes"):
        measure.delay(time, target_fall, (trigger, 1.5, "fall"), 5)


def test_disagreement_is_the_largest_absolute_difference():
    assert measure.disagreement({"a": 1.0, "b": 2.0}, {"a": 1.5, "b": 2.1}) == pytest.approx(0.5)
    assert measure.disagreement({"a": 1.0, "b": 2.0}, {"a": 1.1, "b": 1.5}) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.disagreement({"a": 1.0}, {"b": 1.0})


def test_energy_interpolates_the_window_ends():
    time = numpy.arange(5.0)
    power = numpy.array([0, 2, 2, 4, 4])
    assert measure.energy(time, power, 0.5, 3.5) == pytest.approx(7.75)
    for start, end in [(-1, 2), (3, 5), (2, 2)]:
        with pytest.raises(measure.MeasureError, match="outside the data"):
            measure.energy(time, power, start, end)


def test_distance_takes_the_largest_sample_or_interpolated_end():
    time = numpy.arange(5.0)
    wave = numpy.array([0, 0, 0.2, 0.4, 0])
    assert measure.distance(time, wave, 0.0, 0.5, 2.5) == pytest.approx(0.3)
    assert measure.distance(time, wave, 0.0, 0.5, 3.5) == pytest.approx(0.4)
    assert measure.distance(time, wave, wave - 0.1, 0.5, 3.5) == pytest.approx(0.1)


@pytest.mark.parametrize("edge", range(4))
@pytest.mark.parametrize("lag, expected", [(9.99 * NS, True), (10.01 * NS, False)])
def test_switched_at_the_delay_limit(edge, lag, expected):
    delays = [2 * NS] * 4
    delays[edge] = lag
    assert measure.switched(bench_traces(delays)) is expected


@pytest.mark.parametrize("rail", ["vnn", "gnd"])
@pytest.mark.parametrize("offset, expected", [(0.049, True), (0.051, False), (-0.051, False)])
def test_switched_at_the_level_limit(rail, offset, expected):
    assert measure.switched(bench_traces(**{f"{rail}_offset": offset})) is expected


def test_switched_is_false_when_out_never_moves():
    traces = bench_traces()
    traces["v(out)"] = numpy.zeros_like(traces["time"])
    assert measure.switched(traces) is False


def test_missing_or_garbled_raw_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read(tmp_path / "missing.raw", measure.TRACES)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(numpy.random.default_rng(1).bytes(4096))
    with pytest.raises(measure.MeasureError, match="garbled.raw"):
        measure.read(garbled, measure.TRACES)


# NGSPICE
@pytest.mark.ngspice
def test_crossings_agree_with_ngspice_meas(tmp_path):
    measured = ngspice.run(CROSSING_DECK, tmp_path)
    traces = measure.read(tmp_path / "crossings.raw", ["v(a)", "v(b)"])
    time, a, b = traces["time"], traces["v(a)"], traces["v(b)"]

    detected = {"a_rise_second": measure.crossings(time, a, 0.25, "rise")[1],
                "a_fall_first": measure.crossings(time, a, 0.25, "fall")[0],
                "b_fall_first": measure.crossings(time, b, 0.5, "fall")[0],
                "rise_delay": measure.delay(time, (a, 0.25, "rise"), (b, 0.5, "rise"), 2),
                "fall_delay": measure.delay(time, (a, 0.25, "fall"), (b, 0.5, "fall"))}
    known = {"a_rise_second": 8.25 * NS, "a_fall_first": 4.75 * NS, "b_fall_first": 7.375 * NS,
             "rise_delay": 2.75 * NS, "fall_delay": 2.625 * NS}
    for name, value in known.items():
        assert detected[name] == pytest.approx(value, abs=1e-15), name
        assert measured[name] == pytest.approx(value, abs=1e-15), name


@pytest.mark.ngspice
def test_post_on_capacitor_loads_gives_c_v_squared(capacitor_run):
    result = run_post(capacitor_run)
    assert result.returncode == 0, result.stderr
    figures = ngspice.figures(result.stdout)
    assert figures["energy_pj"] == pytest.approx(1.0 * (VDD ** 2 + VNN ** 2), rel=0.02)  # 1 pF each
    assert figures["switched"] == 1
    assert 0 <= figures["delay_disagreement_ps"] < 0.01


@pytest.mark.ngspice
def test_post_fails_without_measures_after_printing_switched_and_energy(capacitor_run, tmp_path):
    shutil.copy(capacitor_run / "transient.raw", tmp_path)
    (tmp_path / "run.log").write_text("")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert set(ngspice.figures(result.stdout)) == {"switched", "energy_pj"}
    assert "vnn_first" in result.stderr


@pytest.mark.ngspice
def test_post_judges_a_stuck_out_as_not_switched(tmp_path):
    # The deck's delay measures fail on a stuck OUT, which ngspice reports as errors.
    with pytest.raises(ngspice.SimulationError, match="vnn_first .* failed"):
        ngspice.run(capacitor_deck(stuck=True), tmp_path, name="run")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = ngspice.figures(result.stdout)
    assert figures["switched"] == 0 and "delay_disagreement_ps" not in figures


@pytest.mark.ngspice
def test_truncated_raw_or_missing_trace_raises(capacitor_run, tmp_path):
    data = (capacitor_run / "transient.raw").read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(data[:len(data) // 2])
    with pytest.raises(measure.MeasureError, match="truncated.raw"):
        measure.read(truncated, measure.TRACES)
    with pytest.raises(measure.MeasureError, match="no trace v.top."):
        measure.read(capacitor_run / "transient.raw", ["v(out)", "v(top)"])


@pytest.mark.ngspice
@pytest.mark.parametrize("column, value, message", [(0, 0.0, "time does not increase"), (2, numpy.nan, "non-finite")])
def test_raw_with_bad_samples_raises(capacitor_run, tmp_path, column, value, message):
    header, body = (capacitor_run / "transient.raw").read_bytes().split(b"Binary:\n", 1)
    samples = numpy.frombuffer(body, dtype=float).reshape(-1, len(measure.TRACES) + 1).copy()
    samples[100, column] = value
    damaged = tmp_path / "damaged.raw"
    damaged.write_bytes(header + b"Binary:\n" + samples.tobytes())
    with pytest.raises(measure.MeasureError, match=message):
        measure.read(damaged, measure.TRACES)


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_post_fails_on_a_missing_or_garbled_raw(capacitor_run, tmp_path, damage):
    shutil.copy(capacitor_run / "run.log", tmp_path)
    if damage == "garbled":
        (tmp_path / "transient.raw").write_bytes(numpy.random.default_rng(2).bytes(4096))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "transient.raw" in result.stderr
    assert not ngspice.figures(result.stdout)
