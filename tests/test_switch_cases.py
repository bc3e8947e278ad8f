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
