import re

import pytest

from hipnel import ROOT, cli, design, kit, sizing, spice


@pytest.mark.ngspice
def test_committed_first_cut_equals_a_fresh_sizing(tmp_path):
    table = tmp_path / "first_cut.toml"
    sizing.write_table(table)
    assert table.read_text() == design.FIRST_CUT.read_text(), "run 'make size' and commit design/first_cut.toml"


@pytest.mark.ngspice
def test_committed_report_equals_a_fresh_one():
    report = ROOT / "design" / "bootstrap_report.txt"
    assert report.read_text() == sizing.report(kit.corners()), "run 'make report' and commit it"


def test_schematic_names_every_device_of_the_table():
    text = spice.views(design.TABLE)["build/cells/hipnel_bootsw.spice"]
    for name in design.devices("hipnel_bootsw"):
        assert f"\nX{name.upper()} " in text


# Entries of the shifter's table that stand for a matched pair, and the instances written from each.
PAIRS = {"pullup": ("PULLUP1", "PULLUP2"), "cascode": ("MN3", "MN4"), "pulldown": ("PULLDOWN1", "PULLDOWN2"),
         "keeper": ("KEEPER1", "KEEPER2"), "load": ("LOAD1", "LOAD2")}


def test_shifter_writes_each_entry_at_its_size():
    lines = spice.views(design.TABLE)["build/cells/hipnel_nls.spice"].splitlines()
    for name, device in design.devices(design.SHIFTER).items():
        for instance in PAIRS.get(name, (name.upper(),)):
            line = next((line for line in lines if line.startswith(f"X{instance} ")), None)
            assert line, f"no instance X{instance} of {name}"
            assert f" {device.kit_name} w={spice.number(device.w)} l={spice.number(device.l)}" in line


def test_table_without_a_device_fails(tmp_path):
    table = tmp_path / "table.toml"
    text = design.TABLE.read_text()
    table.write_text(text.replace("[hipnel_bootsw.mn2]", "[hipnel_bootsw.unused]"))
    with pytest.raises(design.DesignError, match="mn2"):
        spice.views(table)


def test_table_with_a_garbled_size_fails(tmp_path):
    table = tmp_path / "table.toml"
    table.write_text(re.sub(r'(\[hipnel_bootsw.cboost\]\nmodel = "\w+"\nw = )\S+', r'\1"nine"', design.TABLE.read_text()))
    with pytest.raises(design.DesignError, match="cboost"):
        design.devices("hipnel_bootsw", table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.devices("hipnel_bootsw", tmp_path / "absent.toml")
    assert cli.main(["--table", str(tmp_path / "absent.toml"), "netlist"]) == 1


@pytest.mark.parametrize("device", ["hipnel_nls.pullup", "hipnel_bootsw.cboost"])
def test_report_with_a_device_missing_says_so_in_one_line(tmp_path, capsys, device):
    table = tmp_path / "table.toml"
    table.write_text(design.TABLE.read_text().replace(f"[{device}]", "[hipnel_nls.unused]"))
    assert cli.main(["--table", str(table), "report"]) == 1
    said = capsys.readouterr().err.strip().splitlines()
    assert said == [f"hipnel report: {table}: the device table has no {device}"]


@pytest.mark.parametrize("before", [True, False])
def test_table_is_taken_before_or_after_the_command(tmp_path, capsys, before):
    option = ["--table", str(tmp_path / "absent.toml")]
    assert cli.main(option + ["netlist"] if before else ["netlist"] + option) == 1
    assert "absent.toml" in capsys.readouterr().err
