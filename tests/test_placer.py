import shutil

import pytest

import finger_case
import klayout.db as db
from hipnel import ROOT, design, layout, placer, spice
from hipnel.geometry import LayoutError, Rect

CELL = "hipnel_bootsw"
CASES = ROOT / "tests" / "cases"


def floorplan_with(tmp_path, old, new, cell=CELL, folder=placer.FLOORPLANS):
    """A copy of a floorplan with one passage replaced, in a folder of its own."""
    text = (folder / f"{cell}.toml").read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / "floorplans"
    copy.mkdir(exist_ok=True)
    (copy / f"{cell}.toml").write_text(text.replace(old, new))
    return copy


def plan_with(tmp_path, old, new):
    return layout.plan(CELL, floorplans=floorplan_with(tmp_path, old, new))


# FIT
def test_committed_floorplan_fits():
    plan = layout.plan(CELL)
    assert set(plan.pins) == {"in", "boot", "vdd", "vss"}


@pytest.mark.parametrize("x, fails", [("10.61", False), ("10.605", True)])
def test_well_too_near_the_island_fails(tmp_path, x, fails):
    change = ("x = 10.62\ny = 5.1", f"x = {x}\ny = 5.1")
    if fails:
        with pytest.raises(LayoutError, match="well island's dnwell is 4.495 um from well mp2's nwell5, where 4.5"):
            plan_with(tmp_path, *change)
    else:
        plan_with(tmp_path, *change)


def test_crossing_tracks_fail_with_their_nets(tmp_path):
    with pytest.raises(LayoutError, match="wires too close: .*(x|boot|in|d1|d2|n2).* on metal1"):
        plan_with(tmp_path, 'tracks = ["n1", "d1", "vss", "boot", "x", "in", "d2", "vdd", "n2"]',
                  'tracks = ["n2", "vdd", "d2", "in", "x", "boot", "vss", "d1", "n1"]')


def test_track_that_misses_the_capacitor_fails(tmp_path):
    with pytest.raises(LayoutError, match="capacitor cboost: track n1 .* misses the MIM"):
        plan_with(tmp_path, "bottom = 0.6\n", "bottom = 6.0\n")


def test_island_too_small_names_the_island(tmp_path):
    table = tmp_path / "table.toml"
    table.write_text(design.TABLE.read_text().replace("pwell_h = 3.8", "pwell_h = 3.5"))
    with pytest.raises(LayoutError, match="island island: p-well 3.65 x 3.5 um is too small for mn1, mn2"):
        layout.plan(CELL, table)


# DATA
def test_device_with_no_well_fails(tmp_path):
    with pytest.raises(LayoutError, match="device inv2n has no well"):
        plan_with(tmp_path, 'devices = ["inv1n", "inv2n", "inv3n"]', 'devices = ["inv1n", "inv3n"]')


def test_device_placed_twice_fails(tmp_path):
    with pytest.raises(LayoutError, match="inv2n is placed twice, in well nmos and well pmos"):
        plan_with(tmp_path, 'devices = ["mp1", "inv1p", "inv2p", "inv3p"]',
                  'devices = ["mp1", "inv1p", "inv2p", "inv3p", "inv2n"]')


def test_well_with_no_tap_fails(tmp_path):
    with pytest.raises(LayoutError, match="well nmos has no tap"):
        plan_with(tmp_path, 'name = "nmos"\nkind = "substrate"\nnet = "vss"\ntap = "strip"\n',
                  'name = "nmos"\nkind = "substrate"\nnet = "vss"\n')


def test_device_in_a_well_of_the_wrong_kind_fails(tmp_path):
    with pytest.raises(LayoutError, match="inv1n is a nfet_01v8; a nwell well holds pfet_01v8"):
        plan_with(tmp_path, 'name = "nmos"\nkind = "substrate"', 'name = "nmos"\nkind = "nwell"')


def test_net_without_a_track_fails(tmp_path):
    # the PMOS row is lifted by one track's pitch more, so that it keeps its distance from the deep n-well
    floorplans = floorplan_with(tmp_path, '"boot", "x", "in"', '"boot", "in"')
    text = (floorplans / f"{CELL}.toml").read_text().replace("lift = 1.3\n", "lift = 2.0\n")
    (floorplans / f"{CELL}.toml").write_text(text)
    with pytest.raises(LayoutError, match="mp1.d is on net x, which has no track in channel chain"):
        layout.plan(CELL, floorplans=floorplans)


@pytest.mark.parametrize("old, new, says", [
    ('channel = "chain"\nx = 0\ny = 0', 'channel = "spine"\nx = 0\ny = 0', "routes to no channel 'spine'"),
    ('right_of = "island"', 'right_of = "nowhere"', "names no well nowhere"),
    ('edge = "right"', 'edge = "top"', "pin vss: edge 'top' is neither left nor right"),
    ('name = "nmos"\nkind = "substrate"', 'name = "nmos"\nkind = "pwell"', "well nmos is of kind 'pwell'"),
    ('align = "channel"\n\n# ONE', 'align = "channel"\nspacing = 2\n\n# ONE', "unknown well.spacing"),
    ('cell = "hipnel_bootsw"', 'cell = "hipnel_bootsw"\nrows = 2', "unknown rows"),
])
def test_garbled_floorplan_fails(tmp_path, old, new, says):
    with pytest.raises(LayoutError, match=says):
        plan_with(tmp_path, old, new)


def test_missing_floorplan_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file|No such file"):
        layout.plan(CELL, floorplans=tmp_path)


def test_unreadable_schematic_line_fails():
    with pytest.raises(LayoutError, match="cannot read the nets of 'XM1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1'"):
        placer.connections(".subckt sw a b c\nXM1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "sw")


def test_schematic_without_the_cell_fails():
    with pytest.raises(LayoutError, match="the schematic has no subcircuit sw"):
        placer.connections(".subckt other a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "sw")


# MULTI-FINGER DEVICES
def test_fingers_alternate_drain_and_source():
    device = placer.Mos(design.Device("mp", "pfet_01v8", 3, 0.5, 3))
    columns = device.columns()
    assert [role for _, role in columns] == ["d", "s", "d", "s"]
    assert [round(x, 3) for x, _ in columns] == [-1.185, -0.395, 0.395, 1.185]
    assert [round(pad.cx, 3) for pad in device.gate_pads(1)] == [-0.79, 0.0, 0.79]


def test_alternating_poly_contacts_are_refused():
    with pytest.raises(LayoutError, match="mn: 2 fingers of l = 0.15 um"):
        placer.check_device(design.Device("mn", "nfet_01v8", 2, 0.15, 2))


@pytest.mark.magic
def test_multi_finger_inverter_is_drawn_clean_and_connected(tmp_path):
    result = finger_case.drawn_and_run(tmp_path, "drc style drc(full)\ndrc check\ndrc catchup\n"
                                                 'puts "errors [drc list count total]"\nextract all\next2spice lvs\n'
                                                 f"ext2spice -o {tmp_path / 'extracted.spice'}\n")
    assert "errors 0" in result.stdout, result.stdout[-2000:]
    lines = (tmp_path / "extracted.spice").read_text().splitlines()
    nmos = next(line for line in lines if line.startswith("Xxmn ")).split()
    pmos = next(line for line in lines if line.startswith("Xxmp ")).split()
    # every drain column on y, every gate on a, every source column on its rail
    assert sorted(nmos[1:-1]) == sorted(["y", "a", "a", "vss", "y", "vss"])
    assert sorted(pmos[1:-1]) == sorted(["vdd", "vdd", "a", "y", "a", "vdd", "y", "a"])


# INSTANCES AND HALOS
@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    """The switch built once, for the cells that place it."""
    out = tmp_path_factory.mktemp("switch")
    layout.build(CELL, out=out)
    return out, layout.record(CELL, out)


def facing_gap(cell):
    """The least gap between a switch and its mirror image placed right of it, from the halo."""
    halo = cell.halo()
    return max(2 * sides["right"] - placer.HALO_SPACING[layer] for layer, sides in halo.items())


def pair_netlist():
    return spice.schematics() + (CASES / "mirror_pair.spice").read_text()


def pair(tmp_path, cell, gap):
    text = (CASES / "floorplans" / "mirror_pair.toml").read_text().replace("x = 20\n", f"x = {cell.width + gap:.3f}\n")
    folder = tmp_path / "floorplans"
    folder.mkdir(exist_ok=True)
    (folder / "mirror_pair.toml").write_text(text)
    return folder


@pytest.mark.magic
@pytest.mark.parametrize("short, fails", [(0.0, False), (0.01, True)])
def test_instance_inside_another_halo_fails(tmp_path, switch, short, fails):
    _, cell = switch
    folder = pair(tmp_path, cell, facing_gap(cell) - short)
    if fails:
        with pytest.raises(LayoutError, match="instance left lies within the halo of instance right: its nwell"):
            layout.plan("mirror_pair", floorplans=folder, subcells={CELL: cell}, netlist=pair_netlist())
    else:
        layout.plan("mirror_pair", floorplans=folder, subcells={CELL: cell}, netlist=pair_netlist())


@pytest.mark.magic
def test_mirrored_instance_pins_land_where_the_mirror_puts_them(tmp_path, switch):
    out, cell = switch
    build = tmp_path / "build"
    shutil.copytree(out, build)
    folder = pair(tmp_path, cell, 5.0)
    layout.build("mirror_pair", out=build, floorplans=folder, subcells=[CELL], netlist=pair_netlist())
    plan = layout.plan("mirror_pair", floorplans=folder, subcells={CELL: cell}, netlist=pair_netlist())
    x = cell.width + 5.0
    # IN is on the switch's left edge, so the mirror puts it on the right edge of the second instance
    (layer, rect), = plan.instances["right"]["in"]
    assert rect.x1 == pytest.approx(x + cell.width) and layer == "metal2"
    (_, left), = plan.instances["left"]["in"]
    assert left.x0 == pytest.approx(0.0) and left.y0 == pytest.approx(rect.y0)


def test_unknown_orientation_fails(tmp_path):
    cell = placer.Subcell(CELL, 10.0, 10.0, {}, {"dnwell": [Rect(0.4, 0.4, 6.0, 6.0)]})
    folder = tmp_path / "floorplans"
    folder.mkdir()
    (folder / "mirror_pair.toml").write_text(
        (CASES / "floorplans" / "mirror_pair.toml").read_text().replace('"FN"', '"R90"'))
    with pytest.raises(LayoutError, match="instance right: orientation 'R90'"):
        layout.plan("mirror_pair", floorplans=folder, subcells={CELL: cell}, netlist=pair_netlist())


@pytest.mark.parametrize("first, second", [("left", "right"), ("right", "left")])
def test_halo_spacing_of_deep_n_wells(tmp_path, first, second):
    """Two made-up cells whose deep n-wells lie 6.2 um apart, in either order of the floorplan."""
    cell = placer.Subcell("well_test", 4.0, 4.0, {}, {"dnwell": [Rect(0.5, 0.5, 3.5, 3.5)]})
    xs = {"left": 0.0, "right": 4.0 + 5.2}
    text = 'cell = "pair"\n' + "".join(f'\n[[instance]]\nname = "{name}"\ncell = "well_test"\nx = {xs[name]}\ny = 0\n'
                                      for name in (first, second))
    folder = tmp_path / "floorplans"
    folder.mkdir()
    (folder / "pair.toml").write_text(text)
    netlist = ".subckt well_test a\n.ends well_test\n.subckt pair a\nXleft a well_test\nXright a well_test\n.ends pair\n"
    with pytest.raises(LayoutError, match=f"instance {first} lies within the halo of instance {second}: its dnwell "
                                          f"is 6.2 um from theirs, where 6.3 um is needed"):
        layout.plan("pair", floorplans=folder, subcells={"well_test": cell}, netlist=netlist)


# THE SHIFTER'S INSTANCES AND DROPS
SHIFTER = "hipnel_nls"


def shifter_with(tmp_path, switch, old=None, new=None):
    _, cell = switch
    folder = placer.FLOORPLANS if old is None else floorplan_with(tmp_path, old, new, SHIFTER)
    return layout.plan(SHIFTER, floorplans=folder, subcells={CELL: cell})


@pytest.mark.magic
def test_shifter_boot_routes_are_equal(tmp_path, switch):
    plan = shifter_with(tmp_path, switch)
    assert plan.lengths["boot1"] == pytest.approx(plan.lengths["boot2"], abs=0.05)


@pytest.mark.magic
@pytest.mark.parametrize("offset, fails", [("2.56", False), ("2.46", True)])
def test_unequal_boot_routes_fail(tmp_path, switch, offset, fails):
    """Moving BOOT2's drop 0.1 um towards its pull-up shortens its route by 0.2 um, past the 0.05 um allowed."""
    change = ('pin = "boot"\nchannel = "stage"\noffset = 2.56', f'pin = "boot"\nchannel = "stage"\noffset = {offset}')
    if fails:
        with pytest.raises(LayoutError, match=r"routes that must be equal differ: boot1 (\S+) um, boot2 (\S+) um"):
            shifter_with(tmp_path, switch, *change)
    else:
        shifter_with(tmp_path, switch, *change)


@pytest.mark.magic
def test_drop_into_its_own_instance_fails(tmp_path, switch):
    with pytest.raises(LayoutError, match="the drop from boot1.in at -1 um does not lead away from the pin's edge"):
        shifter_with(tmp_path, switch, 'pin = "in"\nchannel = "stage"\noffset = 1.36',
                     'pin = "in"\nchannel = "stage"\noffset = -1')


@pytest.mark.magic
def test_instance_missing_from_the_floorplan_fails(tmp_path, switch):
    _, cell = switch
    folder = pair(tmp_path, cell, 5.0)
    text = (folder / "mirror_pair.toml").read_text()
    (folder / "mirror_pair.toml").write_text(text[:text.index('\n[[instance]]\nname = "right"')])
    with pytest.raises(LayoutError, match="instance right of the schematic has no place in the floorplan"):
        layout.plan("mirror_pair", floorplans=folder, subcells={CELL: cell}, netlist=pair_netlist())


@pytest.mark.magic
def test_instance_missing_from_the_schematic_fails(tmp_path, switch):
    _, cell = switch
    folder = tmp_path / "floorplans"
    folder.mkdir()
    text = (placer.FLOORPLANS / f"{SHIFTER}.toml").read_text()
    for old, new in (('name = "boot2"', 'name = "boot3"'), ('instance = "boot2"', 'instance = "boot3"'),
                     ('axis = ["boot1", "boot2"]', 'axis = ["boot1", "boot3"]')):
        text = text.replace(old, new)
    (folder / f"{SHIFTER}.toml").write_text(text)
    with pytest.raises(LayoutError, match="instance boot3 is not in the schematic"):
        layout.plan(SHIFTER, floorplans=folder, subcells={CELL: cell})


# THE GENERATOR'S OWN N-WELL
def test_placer_reads_the_generators_nwell_as_drawn():
    """The placer's model of the n-well that the kit's generator draws around each unguarded PMOS, against that
    n-well in the built switch's GDS, read with KLayout, for every such device of the switch."""
    floorplan = placer.load(CELL)
    found = placer.Placer(floorplan, placer.connections(spice.schematics(design.TABLE), CELL), design.TABLE)
    found.realise()
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds}: build the layouts first (make layout)"
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.cell(CELL)
    nwell = drawn.layer(64, 20)
    placed = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("sky130_fd_pr__pfet_01v8"):
            box = db.Region(instance.cell.begin_shapes_rec(nwell)).bbox().transformed(instance.trans)
            placed[(round(instance.trans.disp.x), round(instance.trans.disp.y))] = [
                value * drawn.dbu for value in (box.left, box.bottom, box.right, box.top)]
    devices = [device for well in found.wells.values() for device in well.mos if device.pmos and not device.thick]
    assert len(devices) == len(placed) >= 4
    for device in devices:
        key = (round(device.x / drawn.dbu), round(device.origin_y / drawn.dbu))
        assert key in placed, f"{device.name}: no PMOS drawn at ({device.x}, {device.origin_y})"
        model = found.generator_nwell(device)
        assert [model.x0, model.y0, model.x1, model.y1] == pytest.approx(placed[key], abs=0.006), device.name


@pytest.mark.parametrize("lift, fails", [("1.3", False), ("1.25", True)])
def test_pmos_well_too_near_the_deep_nwell_on_vss_fails(tmp_path, lift, fails):
    """The PMOS n-well on VDD keeps 4.5 um from the island's deep n-well on VSS, the generator's n-well included."""
    change = ("lift = 1.3\n", f"lift = {lift}\n")
    if fails:
        with pytest.raises(LayoutError, match="well island's dnwell is 4.455 um from well pmos's nwell, where 4.5"):
            plan_with(tmp_path, *change)
    else:
        plan_with(tmp_path, *change)
