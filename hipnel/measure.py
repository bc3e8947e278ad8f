from pathlib import Path

import numpy
from spicelib import RawRead

EDGES = ("rise", "fall")

# TRANSIENT BENCH
TRACES = ("v(in)", "v(out)", "v(vdd)", "v(vnn)", "i(vsupply)", "i(vneg)")
DELAYS = {"vnn_first": ("rise", 1), "gnd_first": ("fall", 1),      # .meas name: IN edge and its count
          "vnn_second": ("rise", 2), "gnd_second": ("fall", 2)}
SWITCH_TIME = 10e-9         # OUT edge after its IN edge, 50% to 50%
RAIL_TOLERANCE = 0.05       # OUT distance from its rail before the next IN edge
SETTLE_SPAN = 1e-9          # length of that level check
SETTLE_GUARD = 0.5e-9       # its end ahead of the next IN crossing


class MeasureError(Exception):
    pass


# RAW FILES
def read(path, names):
    """Time (s, under 'time') and the named traces of an ngspice raw file, as float arrays of one length. The names
    may instead be a test that picks traces by their name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        # Traces read one at a time each keep a copy of the whole data block in spicelib, so a raw file with
        # hundreds of traces is read in one pass.
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        available = raw.get_trace_names()
        picked = [name for name in available if name != "time" and names(name)] if callable(names) else names
        names = ("time", *picked)
        missing = [name for name in names if name not in available]
        waves = {} if missing else {name: numpy.asarray(raw.get_trace(name).get_wave()) for name in names}
    except Exception as error:
        # spicelib raises SpiceReadException for most damage, but a plain ValueError for a garbled header number,
        # and fails on a truncated file as it reads the samples.
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error
    if missing:
        raise MeasureError(f"{path}: no trace {', '.join(missing)} (it holds {', '.join(available)})")

    traces = {}
    for name, wave in waves.items():
        if numpy.iscomplexobj(wave):
            raise MeasureError(f"{path}: trace {name} is complex, not a transient")
        wave = wave.astype(float)
        if wave.size < 2:
            raise MeasureError(f"{path}: trace {name} has {wave.size} samples")
        if not numpy.isfinite(wave).all():
            raise MeasureError(f"{path}: trace {name} holds non-finite values")
        if traces and wave.size != traces["time"].size:
            raise MeasureError(f"{path}: trace {name} has {wave.size} samples against {traces['time'].size} times")
        traces[name] = wave

    time = numpy.abs(traces["time"])
    steps = numpy.flatnonzero(numpy.diff(time) <= 0)
    if steps.size:
        raise MeasureError(f"{path}: time does not increase after {time[steps[0]]:.6g} s (sample {steps[0]})")
    traces["time"] = time
    return traces


# CROSSINGS
def crossings(time, wave, level, edge):
    """Times (s) at which a waveform passes a level upwards ('rise') or downwards ('fall'), interpolated linearly
    between samples. A sample exactly on the level counts as above it."""
    if edge not in EDGES:
        raise MeasureError(f"unknown edge {edge!r}, not one of {', '.join(EDGES)}")
    time, wave = numpy.asarray(time, dtype=float), numpy.asarray(wave, dtype=float)
    if time.shape != wave.shape:
        raise MeasureError(f"{time.size} times against {wave.size} samples")

    above = wave >= level
    if edge == "rise":
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def delay(time, trigger, target, number=1):
    """From the trigger's n-th crossing to the target's first crossing at or after it (s). The trigger and the
    target are each (wave, level, edge)."""
    if number < 1:
        raise MeasureError(f"crossing number {number} is not a count")
    starts = crossings(time, *trigger)
    if starts.size < number:
        raise MeasureError(f"the trigger passes {trigger[1]:g} ({trigger[2]}) {starts.size} times, "
                           f"fewer than {number}")
    start = starts[number - 1]
    ends = crossings(time, *target)
    later = ends[ends >= start]
    if not later.size:
        raise MeasureError(f"the target never passes {target[1]:g} ({target[2]}) after {start:.6g} s")
    return later[0] - start


def disagreement(measured, detected):
    """Largest absolute difference between two sets of delays with the same names (s)."""
    if not measured or set(measured) != set(detected):
        raise MeasureError(f"delays {sorted(measured)} do not match {sorted(detected)}")
    return max(abs(measured[name] - detected[name]) for name in measured)


# ENERGY AND LEVELS
def check_window(time, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start:.6g} s to {end:.6g} s lies outside the data, "
                           f"{time[0]:.6g} s to {time[-1]:.6g} s")


def window(time, wave, start, end):
    """Times and samples from start to end, with both ends interpolated."""
    time, wave = numpy.asarray(time, dtype=float), numpy.asarray(wave, dtype=float)
    check_window(time, start, end)
    inside = (time > start) & (time < end)
    ends = numpy.interp([start, end], time, wave)
    return (numpy.concatenate([[start], time[inside], [end]]),
            numpy.concatenate([[ends[0]], wave[inside], [ends[1]]]))


def energy(time, power, start, end):
    """Trapezoidal integral of a power waveform (W) from start to end (s), in J."""
    times, values = window(time, power, start, end)
    return float(numpy.trapezoid(values, times))


def distance(time, wave, target, start, end):
    """Largest distance of a waveform from a target, a level or a waveform on the same times, from start to end."""
    difference = numpy.asarray(wave, dtype=float) - numpy.asarray(target, dtype=float)
    return float(numpy.abs(window(time, difference, start, end)[1]).max())


def settled(time, wave, target, end, span, tolerance):
    """Whether a waveform stays within a tolerance of a target over the span that ends at end."""
    return distance(time, wave, target, end - span, end) <= tolerance


# TRANSIENT BENCH FIGURES
def rail(traces, name):
    return float(numpy.median(traces[name]))


def input_edges(traces):
    """IN's crossings of VDD/2 as (time, edge), in time order, starting with a rise and holding two full cycles."""
    time, source, half = traces["time"], traces["v(in)"], rail(traces, "v(vdd)") / 2
    rises, falls = crossings(time, source, half, "rise"), crossings(time, source, half, "fall")
    edges = sorted([(moment, "rise") for moment in rises] + [(moment, "fall") for moment in falls])
    if rises.size < 2 or falls.size < 2 or edges[0][1] != "rise":
        raise MeasureError(f"IN passes {half:g} V rising {rises.size} and falling {falls.size} times, "
                           f"first {edges[0][1] if edges else 'never'}, not two full cycles from a rise")
    return edges


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def bench_delays(traces):
    """The delays of the bench's .meas cards, found on the waveforms (s)."""
    time, half_vdd, half_vnn = traces["time"], rail(traces, "v(vdd)") / 2, rail(traces, "v(vnn)") / 2
    return {name: delay(time, (traces["v(in)"], half_vdd, edge), (traces["v(out)"], half_vnn, opposite(edge)), number)
            for name, (edge, number) in DELAYS.items()}


def supply_power(traces):
    """Power delivered by the VDD and VNN sources (W). ngspice's i(V) flows into the source's + terminal."""
    return -(traces["v(vdd)"] * traces["i(vsupply)"] + traces["v(vnn)"] * traces["i(vneg)"])


def cycle_energy(traces):
    """Energy from VDD and VNN over the second full IN cycle, from IN's second rise for one period (J)."""
    edges = input_edges(traces)
    first, second = edges[0][0], edges[2][0]
    return energy(traces["time"], supply_power(traces), second, second + (second - first))


def switched(traces):
    """Whether OUT follows each edge of IN's first two cycles within SWITCH_TIME, and is within RAIL_TOLERANCE of its
    rail over the SETTLE_SPAN before the next IN edge or the end of the run."""
    time, output = traces["time"], traces["v(out)"]
    half_vnn = rail(traces, "v(vnn)") / 2
    edges = input_edges(traces)
    for index, (start, edge) in enumerate(edges[:4]):
        outputs = crossings(time, output, half_vnn, opposite(edge))
        later = outputs[outputs >= start]
        if not later.size or later[0] - start > SWITCH_TIME:
            return False

        # The level is taken short of the next IN edge, so that its feedthrough onto OUT is not counted.
        end = edges[index + 1][0] - SETTLE_GUARD if index + 1 < len(edges) else time[-1]
        target = traces["v(vnn)"] if edge == "rise" else 0.0
        if not settled(time, output, target, end, SETTLE_SPAN, RAIL_TOLERANCE):
            return False
    return True
