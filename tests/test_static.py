import os
import subprocess
import sys

import numpy
import pytest
from spicelib import RawRead

from hipnel import ROOT, kit, measure, ngspice, operating, spice


def signoff_files(corner, folder, netlist=None):
    """What signoff hands a command bench: a header with the corner's models and parameters, and the netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner))
    cells = folder / "cells.spice"
    cells.write_text(spice.schematics() if netlist is None else netlist)
    return header, cells


def run_static(corner, folder, netlist=None):
    header, cells = signoff_files(corner, folder, netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "static.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.ngspice
def test_operating_point_against_the_settled_transient(tmp_path):
    """At ff_hot, where leakage is largest and the nodes settle within the hold, the current from VNN at the
    operating point must equal the transient's at the end of each state."""
    done = run_static(kit.corner("ff_hot"), tmp_path)
    assert done.returncode == 0, done.stderr
    printed = ngspice.figures(done.stdout)
    raw = RawRead(str(tmp_path / "settle.raw"))
    time = numpy.abs(raw.get_trace("time").get_wave())
    current = raw.get_trace("i(vneg)").get_wave()
    for name, at in (("ivnn_out_vnn_na", operating.HIGH_UNTIL), ("ivnn_out_gnd_na", operating.LOW_UNTIL)):
        settled = abs(numpy.interp(at, time, current)) * 1e9
        assert printed[name] == pytest.approx(settled, rel=0.02), f"{name}: op {printed[name]} nA, tran {settled} nA"


def test_nodesets_rename_the_settled_nodes():
    lines = operating.nodesets({"out": -3.3, "xdut.stage1": 1.5, "xdut.xboot1.n1": -1.25}, "high").splitlines()
    assert lines == [".nodeset v(outhigh)=-3.3", ".nodeset v(xhigh.stage1)=1.5", ".nodeset v(xhigh.xboot1.n1)=-1.25"]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        operating.settled(tmp_path / "absent.raw", [1e-6])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_bytes(b"Title: settle\nNo. Variables: x\n\x00\x17garbage")
    with pytest.raises(measure.MeasureError):
        operating.settled(path, [1e-6])


@pytest.mark.ngspice
def test_netlist_without_the_shifter_fails(tmp_path):
    done = run_static(kit.corner("tt"), tmp_path, netlist=spice.views()["build/cells/hipnel_bootsw.spice"])
    assert done.returncode != 0


SHORT_DECK = """* a stand-in for the settled shifter
.subckt stand a
r1 a inner 1k
r2 inner 0 3k
.ends
vsupply vdd 0 1
rout vdd out 1k
rload out 0 1k
xdut vdd stand
.tran 10n {stop}
.control
run
write settle.raw
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("stop, fails", [("1u", False), ("0.99u", True)])
def test_run_that_ends_before_the_hold_fails(tmp_path, stop, fails):
    ngspice.run(SHORT_DECK.format(stop=stop), tmp_path, "settle")
    if fails:
        with pytest.raises(operating.OperatingError, match="ends at"):
            operating.settled(tmp_path / "settle.raw", [1e-6])
    else:
        levels, = operating.settled(tmp_path / "settle.raw", [1e-6])
        assert levels["out"] == pytest.approx(0.5) and levels["xdut.inner"] == pytest.approx(0.75)
