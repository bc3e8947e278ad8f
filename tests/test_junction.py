import pytest

from hipnel import bootstrap, design, kit, ngspice

pytestmark = pytest.mark.ngspice

DECK = """* island junction charge over N1's swing
{header}
vdnw dnw 0 {dnw:g}
vwell well 0 pwl(0 {start:g} 1u {end:g})
XPW well dnw sky130_fd_pr__model__parasitic__diode_pw2dn area={area:g} perim={perimeter:g}
.tran 1n 1u
.control
run
meas tran charge integ i(vdnw) from=0 to=1u
.endc
.end
"""


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_cppw_against_ngspice_junction_charge(name, tmp_path):
    corner = kit.corner(name)
    prediction = bootstrap.predict(corner)
    width, height = design.island(bootstrap.CELL)
    area, perimeter = width * height, 2 * (width + height)
    deck = DECK.format(header=ngspice.header(corner), dnw=design.deep_nwell_level(bootstrap.CELL, corner.vdd), start=prediction.vn1, end=prediction.v1,
                       area=area, perimeter=perimeter)
    # The deep n-well's source gives up the charge that the p-well takes, so its integral is the junction's.
    charge = -ngspice.run(deck, tmp_path)["charge"]
    simulated = charge / (prediction.vn1 - prediction.v1)
    assert simulated == pytest.approx(prediction.cppw, rel=0.05), f"{name}: ngspice {simulated:.4g} F, computed {prediction.cppw:.4g} F"
