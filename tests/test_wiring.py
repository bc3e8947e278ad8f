import pytest

from hipnel import ROOT, spice, wiring

CASE = ROOT / "tests" / "cases" / "extracted_wiring.spice"


def test_wiring_against_a_hand_sum():
    """STAGE1 holds 2 fF to VSS and 1.5 fF to STAGE2, which counts on STAGE2 too; N1 of the two switches holds 4 and
    6 fF, 5 fF on the mean; VDD to VSS counts on no signal net."""
    found = wiring.read(CASE.read_text())
    assert found["hipnel_nls"] == pytest.approx({"stage1": 3.5e-15, "stage2": 1.5e-15})
    assert found["hipnel_bootsw"] == pytest.approx({"n1": 5e-15})


@pytest.mark.parametrize("old, new, says", [
    ("C2 xboot1_n1__w_3_4n0 vdd 4e-15", "C2 xboot1_n1__w_3_4n0 vdd four", "cannot read the capacitor"),
    (".subckt hipnel_nls", ".subckt other", "no wiring capacitance of hipnel_nls"),
])
def test_garbled_extraction_fails(old, new, says):
    with pytest.raises(wiring.WiringError, match=says):
        wiring.read(CASE.read_text().replace(old, new))


def test_written_wiring_reads_back(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(wiring.text(wiring.read(CASE.read_text()), "the case"))
    assert wiring.load(path)["hipnel_nls"]["stage1"] == pytest.approx(3.5e-15)


@pytest.mark.parametrize("text", ["[hipnel_nls]\nstage1 = -2\n", "[hipnel_nls]\nstage1 = \"2\"\n", "stage1 = 2\n",
                                  "[hipnel_nls\n"])
def test_garbled_wiring_file_fails(tmp_path, text):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(wiring.WiringError):
        wiring.load(path)


def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="absent.toml"):
        wiring.load(tmp_path / "absent.toml")


def test_annotation_hangs_named_nets_only():
    netlist = spice.schematics()
    text = wiring.annotate(netlist, {"hipnel_bootsw": {"d1": 4e-15, "a_9_9": 1e-15}, "hipnel_nls": {"stage1": 2e-15}})
    switch = text[text.index(".subckt hipnel_bootsw"):text.index(".ends hipnel_bootsw")]
    assert "Cwire_d1 d1 vss 4e-15" in switch and "a_9_9" not in text
    shifter = text[text.index(".subckt hipnel_nls"):text.index(".ends hipnel_nls")]
    assert "Cwire_stage1 stage1 vss 2e-15" in shifter


def test_annotation_of_a_missing_cell_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit hipnel_mux4"):
        wiring.annotate(spice.schematics(), {"hipnel_mux4": {"sel": 1e-15}})
