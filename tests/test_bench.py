import numpy
import pytest
from spicelib import RawRead

from hipnel import kit
from switch_runs import run_switch

pytestmark = pytest.mark.ngspice


def test_measures_agree_with_the_raw_waveform(tmp_path):
    corner = kit.corner("tt")
    measured = run_switch(corner, tmp_path, raw=["v(boot)", "v(xdut.n1)", "v(xdut.n2)"])
    raw = RawRead(str(tmp_path / "switch.raw"))
    time = numpy.abs(raw.get_trace("time").get_wave())
    boot, n1, n2 = (raw.get_trace(name).get_wave() for name in ("v(boot)", "v(xdut.n1)", "v(xdut.n2)"))

    window = (time >= 5e-9) & (time <= 30e-9)
    assert measured["boot_low_v"] == pytest.approx(boot[window].min(), abs=1e-4)

    # First fall of N2 through 99% of VDD, by linear interpolation.
    level = 0.99 * corner.vdd
    index = numpy.flatnonzero((n2[:-1] >= level) & (n2[1:] < level))[0]
    share = (n2[index] - level) / (n2[index] - n2[index + 1])
    assert measured["boot_start_v"] == pytest.approx(boot[index] + share * (boot[index + 1] - boot[index]), abs=2e-3)
    assert measured["n1_start_v"] == pytest.approx(n1[index] + share * (n1[index + 1] - n1[index]), abs=2e-3)
