import sys

import pytest

from hipnel import ROOT, kit, operating, stress
from test_static import signoff_files

sys.path.insert(0, str(ROOT / "benches"))
import stress as bench  # noqa: E402


def levels(n1):
    return {state: {"out": 0.0, "xdut.boot1": 0.1, "xdut.boot2": 0.2, f"xdut.xboot1{n1}": 0.01,
                    f"xdut.xboot2{n1}": 0.02, "xdut.stage1": 1.5}
            for state in ("high", "low")}


# NODES OF THE SCHEMATIC AND OF THE EXTRACTED NETLIST
@pytest.mark.parametrize("separator", [".", "_"])
def test_n1_is_found_in_either_netlist(separator):
    found = bench.node(levels(f"{separator}n1")["high"], "xdut.xboot1.n1", "xdut.xboot1_n1")
    assert found == f"xdut.xboot1{separator}n1"


def test_a_netlist_without_n1_fails():
    with pytest.raises(bench.BenchError, match="xboot1"):
        bench.node({"xdut.boot1": 0.0}, "xdut.xboot1.n1", "xdut.xboot1_n1")


def test_edges_start_the_boosted_switch_from_each_level():
    held = {"rise_boot": 0.13, "rise_n1": 0.12, "fall_boot": 0.011, "fall_n1": 0.012}
    text = bench.edge_copies(levels(".n1"), held, -1.4)
    initial = [line for line in text.splitlines() if line.startswith(".ic")]
    assert initial == [".ic v(xrise_held.boot2)=0.13 v(xrise_held.xboot2.n1)=0.12",
                       ".ic v(xrise_vss.boot2)=0 v(xrise_vss.xboot2.n1)=0",
                       ".ic v(xrise_half.boot2)=-0.7 v(xrise_half.xboot2.n1)=-0.7",
                       ".ic v(xfall_held.boot1)=0.011 v(xfall_held.xboot1.n1)=0.012",
                       ".ic v(xfall_vss.boot1)=0 v(xfall_vss.xboot1.n1)=0",
                       ".ic v(xfall_half.boot1)=-0.7 v(xfall_half.xboot1.n1)=-0.7"]
    assert ".nodeset v(xrise_held.boot2)" not in text and ".nodeset v(xrise_held.stage1)=1.5" in text


@pytest.mark.parametrize("arguments", [[], ["a.sp", "b.sp"]])
def test_a_bench_without_its_standby_deck_fails(arguments):
    with pytest.raises(bench.BenchError, match="usage"):
        bench.stimuli(arguments)


def test_a_deck_without_a_control_block_or_a_shifter_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("* bare\nv1 a 0 1\n.end\n")
    with pytest.raises(bench.BenchError, match="control"):
        bench.stimulus(deck, "bare", "header.spice", "cells.spice")
    with pytest.raises(bench.BenchError, match="hipnel_nls"):
        bench.instances(deck.read_text())


def test_bench_stimuli_keep_their_circuit_and_save_every_node():
    for name, path in bench.stimuli([str(ROOT / "build" / "benches" / "standby.sp")]).items():
        deck = bench.stimulus(path, name, "header.spice", "cells.spice")
        assert f"\nwrite {name}.raw\n" in deck and "meas " not in deck
        assert len(bench.instances(deck)) == len(bench.instances(path.read_text()))


# A PAIR BY HAND
@pytest.mark.ngspice
def test_off_pullup_holds_vdd_minus_vnn_across_its_drain(tmp_path):
    """With IN held high, pull-up 2 is off with its gate, source and bulk at VDD and its drain at VNN, so the reader
    must give it exactly VDD minus VNN, 4.8 V, between the drain and one of the others."""
    corner = kit.corner("tt")
    header, netlist = signoff_files(corner, tmp_path)
    operating.held(str(header), str(netlist), tmp_path)
    devices = [device for device in stress.flatten(netlist.read_text(), "hipnel_nls", "xdut",
                                                   ["in", "out", "vdd", "vnn", "vss"])
               if device.path == "xdut.xpullup2"]
    time, voltages = stress.read_voltages(tmp_path / "settle.raw")
    held = (time > operating.HIGH_UNTIL - 0.5e-6) & (time <= operating.HIGH_UNTIL)
    found = stress.peaks(devices, time[held], {node: wave[held] for node, wave in voltages.items()})["5v0"]
    assert found.terminals in (("d", "g"), ("d", "s"), ("d", "b"))
    assert found.value == pytest.approx(corner.vdd - corner.params["vnn"], abs=1e-3)
