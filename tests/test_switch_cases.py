import pytest

from hipnel import design, kit, ngspice, spice
from switch_runs import island_diode, schematic

pytestmark = pytest.mark.ngspice
CORNERS = ["tt", "ss_cold", "ff_hot"]

DECK = """* hipnel_bootsw {title}
{header}
{schematic}
{sources}
xdut in boot vdd vss hipnel_bootsw
{load}
rstage stage vss 100k
.option method=gear
.tran 1p {stop} 0 {step}
.control
run
{measures}
.endc
.end
"""


def run(corner, folder, title, sources, measures, stop, junction=True):
    inside = [island_diode(design.TABLE)] if junction else []
    deck = DECK.format(title=title, header=ngspice.header(corner), schematic=schematic(inside), sources=sources,
                       load=spice.load_line(),
                       measures="\n".join(measures), stop=stop, step="2p" if stop.endswith("n") else "1n")
    return ngspice.run(deck, folder, "case")


@pytest.mark.parametrize("start", [0.0, -0.6])
@pytest.mark.parametrize("name", CORNERS)
def test_edge_after_a_long_hold_keeps_the_island_out_of_forward_bias(name, start, tmp_path):
    """IN falls after a hold long enough for leakage to lift N1 and BOOT from V1 to about VSS (and half-way), set
    as initial conditions with the kit junction on N1; N1 above VSS forward-biases MN2's source junction. The
    operating point with IN high is not used for the leaked level: with N1 held only by picoampere leakage,
    ngspice put it at 0.20 V or 0.48 V for two netlists that differ only by 0 V sense sources."""
    corner = kit.corner(name)
    sources = ("vsupply vdd 0 {vdd}\nvground vss 0 0\nvinput in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)\n.param vdd=%g\n"
               ".ic v(xdut.n1)=%g v(boot)=%g" % (corner.vdd, start, start))
    values = run(corner, tmp_path, "falling edge from leaked levels", sources,
                 ["meas tran n1_peak_v max v(xdut.n1) from=5n to=40n"], "40n")
    assert values["n1_peak_v"] <= 0.3, f"{name}: N1 reaches {values['n1_peak_v']:.3f} V after the long hold"


def test_power_up_with_in_high_leaves_boot_unboosted(tmp_path):
    """VDD ramps from 0 V with IN high and no edge: Cboost was never charged, so BOOT stays near VSS and the stage
    pull-up gets VDD of drive, not VDD minus V1. The shifter's restart benches must start from this state. The kit
    junction is left out because ngspice stops on a vanishing time step with it while VDD is near 0.1 V."""
    corner = kit.corner("tt")
    sources = ("vsupply vdd 0 pwl(0 0 1u {vdd})\nvground vss 0 0\nvinput in vdd 0\n.param vdd=%g" % corner.vdd)
    values = run(corner, tmp_path, "power-up with IN high", sources, ["meas tran boot_after_v find v(boot) at=2u"], "2u",
                 junction=False)
    assert values["boot_after_v"] > -0.2, f"BOOT reached {values['boot_after_v']:.3f} V at power-up"


HELD_DECK = """* hipnel_bootsw held with IN high
{header}
{schematic}
vsupply vdd 0 {vdd:g}
vground vss 0 0
vinput in 0 {vdd:g}
xdut in boot vdd vss hipnel_bootsw
{load}
rstage stage vss 100k
.control
op
let n1_held_v = v(xdut.n1)
let boot_held_v = v(boot)
print n1_held_v boot_held_v
.endc
.end
"""


def forward_limit():
    return kit.rows()["junction_forward"]["max"]


@pytest.mark.parametrize("name", CORNERS)
def test_held_high_keeps_n1_within_the_forward_bias_limit(name, tmp_path):
    """With IN held high, the leakage of MP1 and MP2 lifts BOOT and N1 from V1 until MN2 conducts, and N1 above VSS
    forward-biases the island against MN2's source. The operating point gives the level they settle at."""
    corner = kit.corner(name)
    deck = HELD_DECK.format(header=ngspice.header(corner), schematic=schematic(), vdd=corner.vdd, load=spice.load_line())
    values = ngspice.run(deck, tmp_path, "held")
    assert values["n1_held_v"] == pytest.approx(values["boot_held_v"], abs=1e-3)
    assert values["n1_held_v"] <= forward_limit(), f"{name}: N1 held at {values['n1_held_v']:.4f} V"


LOW_TIME = 50e-9  # IN's low time in the transient bench


@pytest.mark.parametrize("name", CORNERS)
def test_boot_precharges_within_the_low_time_of_in(name, tmp_path):
    """After a boosted high phase, IN falls and MP1 and MP2 must bring BOOT back to VDD, which turns the stage
    pull-up off, before IN rises again."""
    corner = kit.corner(name)
    sources = ("vsupply vdd 0 {vdd}\nvground vss 0 0\nvinput in 0 pwl(0 0 5n 0 5.1n {vdd} 55n {vdd} 55.1n 0)\n"
               ".param vdd=%g" % corner.vdd)
    values = run(corner, tmp_path, "precharge after a boost", sources,
                 ["meas tran back when v(boot)={0.99*vdd} rise=1 td=55n", "let precharge_ns = (back - 55.05e-9)*1e9",
                  "print precharge_ns"], "110n", junction=False)
    assert values["precharge_ns"] < LOW_TIME * 1e9, f"{name}: BOOT back at 99% of VDD {values['precharge_ns']:.2f} ns after IN"
