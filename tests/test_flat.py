import re

import pytest

from hipnel import ROOT, design, flat, refine, spice

CASES = ROOT / "tests" / "cases" / "flat"


def schematic():
    """The committed sizes' schematic, each size a parameter, made flat as the loop runs it."""
    netlist, _ = spice.parametric(refine.cells_of(design.TABLE))
    return flat.flatten(netlist)


def written(text, cell=design.SHIFTER):
    """The capacitors that carry() wrote into the cell, by the pair of nets."""
    return flat.carried(text, cell)


# THE SCHEMATIC, FLAT
def test_each_switch_is_flattened_under_the_extraction_names():
    text = schematic()
    cards = flat.stress.subcircuits(text)[design.SHIFTER].cards
    names = [card.split()[0] for card in cards]
    # the switch's devices in each of the two switches (11, and N2's load where the table has it) and 15 of the
    # shifter's own
    switch = len(design.devices("hipnel_bootsw", design.TABLE))
    assert switch in (11, 12)
    assert len(names) == 2 * switch + 15 and len(set(names)) == len(names)
    mn2 = next(card for card in cards if card.startswith("xboot2_xmn2 "))
    assert mn2.split()[1:5] == ["xboot2_n1", "boot2", "vss", "xboot2_n1"]
    inverter = next(card for card in cards if card.startswith("xboot2_xinv1n "))
    assert inverter.split()[1:3] == ["xboot2_d1", "inb"]
    assert "{hipnel_bootsw__mn2__w}" in mn2
    assert not any(card.split()[-1] == "hipnel_bootsw" for card in cards)


def test_a_schematic_instance_of_an_unknown_cell_fails():
    text = ".subckt hipnel_nls in out vdd vnn vss\nxa in out other\n.ends hipnel_nls\n"
    with pytest.raises(flat.FlatError, match="xa instantiates other"):
        flat.flatten(text)


def test_a_schematic_without_the_cell_fails():
    with pytest.raises(flat.FlatError, match="no subcircuit hipnel_nls"):
        flat.flatten(".subckt other a b\nxa a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends other\n")


# THE EXTRACTION'S CAPACITORS
def test_each_capacitor_lands_between_the_nets_it_joins():
    text = flat.carry(schematic(), (CASES / "joined.spice").read_text())
    pairs = written(text)
    assert pairs == pytest.approx({("stage1", "vss"): 3e-15, ("in", "xboot2_d1"): 1.5e-15,
                                   ("stage1", "xboot1_n2"): 0.25e-15, ("xboot1_n1", "xboot2_n1"): 0.5e-15,
                                   ("vdd", "vss"): 9e-15})


def test_the_second_switch_d1_joins_in_not_its_own_input():
    text = flat.carry(schematic(), (CASES / "joined.spice").read_text())
    line = next(line for line in text.splitlines() if re.match(r"cx\d+ ", line) and "xboot2_d1" in line)
    assert sorted(line.split()[1:3]) == ["in", "xboot2_d1"]


def test_a_renamed_net_fails_and_names_it():
    with pytest.raises(flat.FlatError, match="on the net xboot1_nb1, which the loop's netlist lacks"):
        flat.carry(schematic(), (CASES / "renamed.spice").read_text())


def test_capacitance_lost_just_past_one_percent_fails():
    with pytest.raises(flat.FlatError, match=r"carries 99 fF on the net stage1, against 100 fF .*1\.01% apart"):
        flat.carry(schematic(), (CASES / "lost_past.spice").read_text())


def test_capacitance_lost_just_inside_one_percent_passes():
    text = flat.carry(schematic(), (CASES / "lost_inside.spice").read_text())
    assert written(text) == pytest.approx({("stage1", "vss"): 99e-15})


@pytest.mark.parametrize("order", [1, -1])
def test_the_net_furthest_off_is_named_in_either_order(order):
    """Two nets each lose a capacitor between their own pieces, 2% of STAGE1 and 3% of STAGE2."""
    lines = ["C0 stage1__a vss 98e-15", "C1 stage1__a stage1__b 2e-15",
             "C2 stage2__a vss 97e-15", "C3 stage2__a stage2__b 3e-15"]
    pairs = [lines[:2], lines[2:]][::order]
    text = ".subckt hipnel_nls in out vdd vnn vss\n" + "\n".join(pairs[0] + pairs[1]) + "\n.ends hipnel_nls\n"
    with pytest.raises(flat.FlatError, match=r"on the net stage2, .*3\.00% apart"):
        flat.carry(schematic(), text)


def test_a_written_netlist_that_loses_a_capacitor_fails():
    """The check reads the capacitors back from the text written: one line deleted is caught."""
    extraction = (CASES / "joined.spice").read_text()
    text = flat.carry(schematic(), extraction)
    line = next(line for line in text.splitlines() if re.match(r"cx\d+ ", line) and "xboot2_d1" in line)
    pairs = {tuple(sorted(capacitor.nets)): 0.0 for capacitor in flat.capacitors(extraction, design.SHIFTER)}
    for capacitor in flat.capacitors(extraction, design.SHIFTER):
        pairs[tuple(sorted(capacitor.nets))] += capacitor.value
    with pytest.raises(flat.FlatError, match="on the net (in|xboot2_d1)"):
        flat.conserved(text.replace(line + "\n", ""), pairs, design.SHIFTER)


@pytest.mark.parametrize("old, new, says", [
    ("C2 xboot2_d1__a_7_8n0 in__label0xn1 1.5e-15", "C2 xboot2_d1__a_7_8n0 in__label0xn1 1.5f", "cannot read"),
    ("C2 xboot2_d1__a_7_8n0 in__label0xn1 1.5e-15", "C2 xboot2_d1__a_7_8n0 1.5e-15", "cannot read"),
    (".subckt hipnel_nls", ".subckt other", "no subcircuit hipnel_nls"),
])
def test_a_garbled_extraction_fails(old, new, says):
    with pytest.raises(flat.FlatError, match=says):
        flat.carry(schematic(), (CASES / "joined.spice").read_text().replace(old, new))


def test_an_extraction_without_capacitors_fails():
    text = ".subckt hipnel_nls in out vdd vnn vss\nR0 in__a in__b 1\n.ends hipnel_nls\n"
    with pytest.raises(flat.FlatError, match="no capacitor of hipnel_nls"):
        flat.carry(schematic(), text)


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="signoff extract"):
        refine.extractions_of(tmp_path)
