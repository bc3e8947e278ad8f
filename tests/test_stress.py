import numpy
import pytest

from hipnel import measure, ngspice, stress

NS = 1e-9
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_g5v0d10v5"
MIM_1, MIM_2 = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"

TWO_LEVEL = f"""* two levels with parasitics
.subckt cell in out vdd vss
xmn out in mid vss {NFET} w=1 l=0.15
xmp out in vdd vdd {PFET} w=2 l=0.5
rpar mid vss 12.5
cpar out 0 1.5f
xboost mid vdd boost
.ends cell

.subckt boost top supply
xcap top plate {MIM_1} w=8 l=8
xshunt plate supply {MIM_2} w=2 l=2
xclamp plate top 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends boost
xdut in out vdd vss cell
"""

# The same cells in capitals, with comments, end comments and continuation lines.
TWO_LEVEL_WRITTEN_LOOSELY = f"""* two levels with parasitics
.SUBCKT CELL IN OUT
+ VDD VSS
XMN OUT IN MID VSS ; drain, gate, source, bulk
+ {NFET.upper()} W = 1 L=0.15
* XFAKE OUT IN VDD VDD SKY130_FD_PR__PFET_01V8 W=1 L=0.15
XMP OUT IN VDD VDD {PFET.upper()}
* a comment between a card and its continuation
+ W=2 L=0.5

RPAR MID VSS 12.5 ; parasitic
CPAR OUT 0 1.5F
XBOOST MID VDD BOOST
.ENDS CELL
.SUBCKT BOOST TOP SUPPLY
XCAP TOP PLATE {MIM_1.upper()} W=8 L=8
XSHUNT PLATE
+ SUPPLY
+ {MIM_2.upper()} W=2 L=2
XCLAMP PLATE TOP 0 0 SKY130_FD_PR__NFET_01V8_LVT W=1 L=0.15
.ENDS
"""

TWO_LEVEL_DEVICES = [
    ("xdut.xmn", NFET, "1v8", {"d": "out", "g": "in", "s": "xdut.mid", "b": "vss"}),
    ("xdut.xmp", PFET, "5v0", {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}),
    ("xdut.xboost.xcap", MIM_1, "mim", {"top": "xdut.mid", "bottom": "xdut.xboost.plate"}),
    ("xdut.xboost.xshunt", MIM_2, "mim", {"top": "xdut.xboost.plate", "bottom": "vdd"}),
    ("xdut.xboost.xclamp", "sky130_fd_pr__nfet_01v8_lvt", "1v8",
     {"d": "xdut.xboost.plate", "g": "xdut.mid", "s": "0", "b": "0"})]

STRESSED = f""".subckt stressed
xa ad ag as ab {NFET} w=1 l=0.15
xb bd bg bs 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xc cd cg cs cb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xd dd dg ds 0 {PFET} w=1 l=0.5
xe et eb {MIM_1} w=4 l=4
xf ft 0 {MIM_2} w=4 l=4
.ends stressed
"""

# Each device's node levels at its own sample, where every pair of it is largest.
STRESS_LEVELS = {3: {"ad": 0.3, "ag": 1.2, "as": -0.5, "ab": -0.2},          # g-s 1.7
                 6: {"bd": -1.6, "bg": -0.2, "bs": -0.1},                     # d-b 1.6
                 7: {"cd": 3.0, "cg": 1.0, "cs": -1.9, "cb": -1.0},           # d-s 4.9
                 2: {"dd": -1.0, "dg": -4.5, "ds": -1.0},                     # g-b 4.5
                 5: {"et": -1.0, "eb": 1.5},                                  # top-bottom 2.5
                 9: {"ft": 2.2}}                                              # top-bottom 2.2
STRESS_PEAKS = {"1v8": ("xdut.xa", ("g", "s"), 1.7, 3), "5v0": ("xdut.xc", ("d", "s"), 4.9, 7),
                "mim": ("xdut.xe", ("top", "bottom"), 2.5, 5)}

JUNCTIONS = f""".subckt junctions
xn nd ng ns nb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp pd pg ps pb sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends junctions
"""

# NMOS: b-s 0.25 and b-d 0.4. PMOS: s-b 0.35 and d-b -0.5, which turns into 0.5 if the senses are swapped.
JUNCTION_LEVELS = {4: {"nd": 0.0, "ng": 1.0, "ns": 0.15, "nb": 0.4},
                   6: {"pd": 0.5, "pg": 0.0, "ps": 1.35, "pb": 1.0}}

LADDER = """.subckt ladder in out vdd vss
r1 in mid 1k
r2 mid out 1k
XRUNG mid vdd vss rung
.ends ladder
.subckt rung top vdd vss
r1 top deep 1k
r2 deep vss 1k
.ends rung"""

LADDER_DEVICES = {"ladder": ["XCAP in mid sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
                             "XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"],
                  "rung": ["XMN deep top vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                           "XMP2 deep top vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"]}

LADDER_DECK = """* stress node names from a resistor ladder
vin in 0 pwl(0 0 1n {amplitude})
vsupply vdd 0 0.5
rload out 0 1k
XDUT in out vdd 0 ladder
{ladder}
.tran 10p 1n
.control
run
write ladder.raw
.endc
.end
"""


def summary(peak):
    """A peak with its value (V) and time (ns) rounded, so that it compares exactly."""
    return peak.device, peak.terminals, round(peak.value, 9), round(peak.time / NS, 6)


def described(devices):
    return [(device.path, device.model, device.kind, device.terminals) for device in devices]


def waves(levels, size=11):
    """Node waveforms on a 1 ns grid, each node at its level at its device's sample and falling off linearly around
    it, so that every difference of a device peaks at that sample."""
    distance = numpy.abs(numpy.arange(size)[:, None] - numpy.array(list(levels))[None, :])
    bumps = 1 - 0.1 * distance
    return numpy.arange(size) * NS, {node: level * bumps[:, column] for column, nodes in enumerate(levels.values())
                                     for node, level in nodes.items()}


def with_ladder_devices():
    text = LADDER
    for cell, lines in LADDER_DEVICES.items():
        text = text.replace(f".ends {cell}", "\n".join([*lines, f".ends {cell}"]))
    return text


@pytest.fixture(scope="module")
def ladder_runs(tmp_path_factory):
    runs = {}
    for name, amplitude in (("low", 2), ("high", 3)):
        folder = tmp_path_factory.mktemp(name)
        ngspice.run(LADDER_DECK.format(amplitude=amplitude, ladder=LADDER), folder)
        runs[name] = folder / "ladder.raw"
    return runs


# NETLISTS
def test_two_levels_flatten_to_ngspice_names():
    devices = stress.flatten(TWO_LEVEL, "cell", "xdut", ["in", "out", "vdd", "vss"])
    assert described(devices) == TWO_LEVEL_DEVICES
    assert [device.channel for device in devices] == ["n", "p", None, None, "n"]


def test_capitals_comments_and_continuations_read_as_the_plain_text():
    devices = stress.flatten(TWO_LEVEL_WRITTEN_LOOSELY, "CELL", "XDUT", ["IN", "OUT", "VDD", "VSS"])
    assert described(devices) == TWO_LEVEL_DEVICES


@pytest.mark.parametrize("line, message", [
    ("x1 a b c d sky130_fd_pr__nfet_05v0_nvt w=1 l=1", "sky130_fd_pr__nfet_05v0_nvt"),
    ("x1 a b nosuch", "nosuch"),
    ("m1 a b c d nmos w=1 l=1", "m1"),
    ("d1 a b diode", "d1"),
    ("v1 a 0 1", "v1"),
    ("rpoly a b rmodel l=2", "rpoly"),
    (f"x1 a b c {MIM_1}", "x1")])
def test_unreadable_line_inside_the_cell_raises(line, message):
    with pytest.raises(stress.StressError, match=message):
        stress.flatten(f".subckt cell a b\n{line}\n.ends cell\n", "cell", "xdut", ["a", "b"])


# PEAKS
@pytest.mark.parametrize("reverse", [False, True])
def test_peaks_name_the_worst_device_pair_and_time(reverse):
    devices = stress.flatten(STRESSED, "stressed", "xdut", [])
    time, voltages = waves(STRESS_LEVELS)
    voltages = {f"xdut.{node}": wave for node, wave in voltages.items()}
    found = stress.peaks(devices[::-1] if reverse else devices, time, voltages)
    assert {kind: summary(peak) for kind, peak in found.items()} == STRESS_PEAKS


@pytest.mark.parametrize("kept, expected", [
    (["xdut.xn"], ("xdut.xn", ("b", "d"), 0.4, 4)),
    (["xdut.xp"], ("xdut.xp", ("s", "b"), 0.35, 6)),
    (["xdut.xn", "xdut.xp"], ("xdut.xn", ("b", "d"), 0.4, 4)),
    (["xdut.xp", "xdut.xn"], ("xdut.xn", ("b", "d"), 0.4, 4))])
def test_forward_bias_takes_the_bulk_sense_of_each_channel(kept, expected):
    devices = {device.path: device for device in stress.flatten(JUNCTIONS, "junctions", "xdut", [])}
    time, voltages = waves(JUNCTION_LEVELS)
    voltages = {f"xdut.{node}": wave for node, wave in voltages.items()}
    bias = stress.forward_bias([devices[path] for path in kept], time, voltages)
    assert summary(bias) == expected


def test_forward_bias_stays_negative_when_every_junction_is_reverse_biased():
    devices = stress.flatten(JUNCTIONS, "junctions", "xdut", [])[:1]
    time = numpy.arange(4) * NS
    voltages = {"xdut.nd": time * 0 + 0.2, "xdut.ns": time * 0 + 0.2, "xdut.nb": time * 0 - 0.3}
    assert stress.forward_bias(devices, time, voltages).value == pytest.approx(-0.5)


def test_missing_node_raises():
    devices = stress.flatten(STRESSED, "stressed", "xdut", [])
    time, voltages = waves(STRESS_LEVELS)
    voltages = {f"xdut.{node}": wave for node, wave in voltages.items() if node != "cg"}
    with pytest.raises(stress.StressError, match=r"xdut\.cg.* xdut\.xc"):
        stress.peaks(devices, time, voltages)


def test_missing_or_garbled_raw_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        stress.read_voltages(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(numpy.random.default_rng(3).bytes(4096))
    with pytest.raises(measure.MeasureError, match="garbled.raw"):
        stress.read_voltages(garbled)


# RUNS
@pytest.mark.parametrize("reverse", [False, True])
def test_combine_keeps_the_worst_of_each_run(reverse):
    slow = ({"1v8": stress.Peak(1.2, "xdut.xa", ("g", "s"), 1 * NS),
             "5v0": stress.Peak(5.1, "xdut.xc", ("d", "b"), 2 * NS)},
            stress.Peak(0.1, "xdut.xc", ("b", "s"), 3 * NS))
    fast = ({"1v8": stress.Peak(1.4, "xdut.xb", ("d", "s"), 4 * NS),
             "5v0": stress.Peak(4.8, "xdut.xd", ("g", "s"), 5 * NS),
             "mim": stress.Peak(2.0, "xdut.xe", ("top", "bottom"), 6 * NS)},
            stress.Peak(0.2, "xdut.xb", ("s", "b"), 7 * NS))
    results = {"fast": fast, "slow": slow} if reverse else {"slow": slow, "fast": fast}
    found, bias = stress.combine(results)
    assert {kind: (peak.run, peak.device, peak.value) for kind, peak in found.items()} == \
        {"1v8": ("fast", "xdut.xb", 1.4), "5v0": ("slow", "xdut.xc", 5.1), "mim": ("fast", "xdut.xe", 2.0)}
    assert (bias.run, bias.device, bias.value) == ("fast", "xdut.xb", 0.2)


# NGSPICE
@pytest.mark.ngspice
def test_flattened_nodes_are_the_nodes_ngspice_writes(ladder_runs):
    devices = stress.flatten(with_ladder_devices(), "ladder", "XDUT", ["in", "out", "vdd", "0"])
    _, voltages = stress.read_voltages(ladder_runs["low"])
    terminals = {node for device in devices for node in device.terminals.values()} - {"0"}
    assert terminals == set(voltages) == {"in", "out", "vdd", "xdut.mid", "xdut.xrung.deep"}


@pytest.mark.ngspice
@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_over_two_runs_takes_the_larger_divider(ladder_runs, order):
    devices = stress.flatten(with_ladder_devices(), "ladder", "xdut", ["in", "out", "vdd", "0"])
    found, _ = stress.worst({name: (ladder_runs[name], devices) for name in order})
    capacitor = found["mim"]
    assert (capacitor.run, capacitor.device, capacitor.terminals) == ("high", "xdut.xcap", ("top", "bottom"))
    assert capacitor.value == pytest.approx(1.5, rel=1e-6)     # half of 3 V across the top resistor
    assert capacitor.time == pytest.approx(1 * NS, abs=1e-15)
