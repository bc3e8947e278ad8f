import os
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT, design, placer, spice
from .geometry import GRID, LayoutError, Rect, snap

CELL = "hipnel_bootsw"


def plan(cell, table=design.TABLE, floorplans=placer.FLOORPLANS, subcells=None, netlist=None):
    """The cell's floorplan realised from its schematic, which is rendered from the device table unless `netlist`
    gives its text."""
    floorplan = placer.load(cell, floorplans)
    if netlist is None:
        try:
            netlist = spice.schematics(table)
        except design.DesignError as error:
            raise LayoutError(str(error)) from None
    schematic = placer.connections(netlist, cell)
    return placer.realise(floorplan, schematic, table, subcells)


# MAGIC RUN
# Notices that the kit's generators and a batch Magic always print
TOLERATED = (
    re.compile(r"^WARNING: RLIMIT_NOFILE is above"),
    re.compile(r"^Warning:  snap setting is also changing units"),
    re.compile(r"^and may be removed in the future\.  Use \"units\""),
    re.compile(r"^change units before setting snap to keep this message"),
    re.compile(r"^Box tool must be present$"),
)
FAILED = re.compile(r"error|couldn't|can't|cannot|must be|unrecognized|not found|no such|invalid|illegal|"
                    r"problems? occurred", re.IGNORECASE)


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    return path


def script(cell, layout, out, table, floorplans):
    return spice.environment().get_template("magic/cell.tcl.j2").render(
        cell=cell, sources=f"{spice.shown(table)} and {spice.shown(Path(floorplans) / (cell + '.toml'))}",
        instances=layout.drawing.instances, cells=layout.drawing.cells, paints=layout.drawing.paints,
        labels=layout.drawing.labels, mag=f"{{{out / 'mag'}}}", gds=f"{{{out / 'gds' / (cell + '.gds')}}}",
        lef=f"{{{out / 'lef' / (cell + '.lef')}}}")


def outputs(cell, out):
    return {"mag": out / "mag" / f"{cell}.mag", "gds": out / "gds" / f"{cell}.gds", "lef": out / "lef" / f"{cell}.lef",
            "halo": out / "lef" / f"{cell}.halo.toml"}


def complaints(stdout, stderr):
    """Lines of Magic's output that mean the script did not run cleanly."""
    found = [line for line in stderr.splitlines()
             if line.strip() and not any(pattern.search(line) for pattern in TOLERATED)]
    found += [line for line in stdout.splitlines() if FAILED.search(line)]
    if "hipnel.layout: written" not in stdout:
        found.append("the script did not reach its end")
    return found


def run_magic(tcl, out, rc):
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)]
    try:
        result = subprocess.run(command, cwd=out / "mag", capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    (out / "tcl" / (tcl.stem + ".log")).write_text(result.stdout + result.stderr)
    problems = complaints(result.stdout, result.stderr)
    if result.returncode != 0:
        problems.insert(0, f"magic exited with {result.returncode}")
    if problems:
        raise LayoutError(f"{tcl}: " + "; ".join(problems[:10]))


def read_mag(path):
    """Rectangles by layer, in um, subcell uses and port labels of a .mag file."""
    scale = 0.01  # a lambda, unless magscale halves it
    layers, uses, labels = {}, {}, {}
    layer = None
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = 0.01 * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer:
            x0, y0, x1, y1 = (int(value) * scale for value in words[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
        elif words[0] == "use":
            uses[words[2]] = {"cell": words[1]}
            layer = None
        elif words[0] == "transform" and uses:
            uses[list(uses)[-1]]["transform"] = [int(value) for value in words[1:7]]
        elif words[0] == "flabel":
            # flabel layer [s] x0 y0 x1 y1 position font size rotation offset_x offset_y width height text
            at = 3 if words[2] == "s" else 2
            x0, y0, x1, y1 = (int(value) * scale for value in words[at:at + 4])
            labels.setdefault(words[-1], []).append((words[1], Rect(x0, y0, x1, y1)))
        elif words[0] == "rlabel":
            at = 3 if words[2] == "s" else 2
            x0, y0, x1, y1 = (int(value) * scale for value in words[at:at + 4])
            labels.setdefault(words[-1], []).append((words[1], Rect(x0, y0, x1, y1)))
    return layers, uses, scale, labels


def check_cells(layout, out, cell):
    """Each generated device must sit where the plan put it, since the routing assumes the plan's model of
    the kit's generators."""
    top = out / "mag" / f"{cell}.mag"
    _, uses, scale, _ = read_mag(top)
    for instance in layout.drawing.instances:
        use = uses.get(instance["name"])
        if not use or "transform" not in use:
            raise LayoutError(f"{top}: no placed instance {instance['name']}")
        rects, _, _, _ = read_mag(out / "mag" / f"{use['cell']}.mag")
        found = [rect for layer in instance["layers"] for rect in rects.get(layer, [])]
        if not found:
            raise LayoutError(f"{use['cell']}.mag has no {' or '.join(instance['layers'])}")
        placed = Rect.cover(moved(rect, in_um(use["transform"], scale)) for rect in found)
        expected = instance["expected"]
        if max(abs(placed.x0 - expected.x0), abs(placed.y0 - expected.y0), abs(placed.x1 - expected.x1),
               abs(placed.y1 - expected.y1)) > GRID / 2:
            raise LayoutError(f"{instance['name']} landed at {placed}, the plan expects {expected}: "
                              f"the kit's generator no longer draws what hipnel.layout assumes")


def in_um(transform, scale):
    """A .mag use's transform with its offsets turned from the file's internal units into um."""
    a, b, c, d, e, f = transform
    return a, b, c * scale, d, e, f * scale


def moved(rect, transform):
    """A rectangle under a transform whose offsets are in um."""
    a, b, c, d, e, f = transform
    corners = [(a * x + b * y + c, d * x + e * y + f) for x, y in ((rect.x0, rect.y0), (rect.x1, rect.y1))]
    return Rect(min(x for x, _ in corners), min(y for _, y in corners), max(x for x, _ in corners),
                max(y for _, y in corners))


def flatten(path, folder, transform=(1, 0, 0, 0, 1, 0), keep=None):
    """Every rectangle of a .mag file and of its subcells in `folder`, by layer, in the top cell's um. The offsets
    of `transform` are in um. With `keep`, only the rectangles of the cells whose names it accepts, and of
    everything inside them."""
    layers, uses, scale, _ = read_mag(path)
    if keep and not keep(path.stem):
        layers = {}
    a, b, c, d, e, f = transform
    found = {}
    for layer, rects in layers.items():
        found.setdefault(layer, []).extend(moved(rect, transform) for rect in rects)
    for use in uses.values():
        if "transform" not in use:
            raise LayoutError(f"{path}: a use of {use['cell']} has no transform")
        # this file's internal units, which may differ from the child's
        ua, ub, uc, ud, ue, uf = in_um(use["transform"], scale)
        inner = (a * ua + b * ud, a * ub + b * ue, a * uc + b * uf + c, d * ua + e * ud, d * ub + e * ue,
                 d * uc + e * uf + f)
        inside = None if keep is None or keep(path.stem) else keep
        for layer, rects in flatten(folder / f"{use['cell']}.mag", folder, inner, inside).items():
            found.setdefault(layer, []).extend(rects)
    return found


HALO_LAYERS = {"dnwell": ("dnwell",), "nwell": ("nwell",)}
CAPACITORS = "sky130_fd_pr__cap_mim"


def record(cell, out):
    """What a parent needs of a built cell: its outline, its pins and the shapes that its halo keeps apart."""
    folder = out / "mag"
    shapes = flatten(folder / f"{cell}.mag", folder)
    # Magic's own bookkeeping layers are no part of the drawing
    everything = [rect for layer, rects in shapes.items() if not layer.startswith(("check", "error"))
                  for rect in rects]
    if not everything:
        raise LayoutError(f"{cell}.mag is empty")
    outline = Rect.cover(everything)
    if abs(outline.x0) > GRID or abs(outline.y0) > GRID:
        raise LayoutError(f"{cell}: the layout starts at ({outline.x0:g}, {outline.y0:g}), not on the origin")
    _, _, _, labels = read_mag(folder / f"{cell}.mag")
    layers = {name: [rect for layer in kit_layers for rect in shapes.get(layer, [])]
              for name, kit_layers in HALO_LAYERS.items()}
    # the bottom plates alone, which the kit's capacitor cells draw
    layers["metal3"] = flatten(folder / f"{cell}.mag", folder, keep=lambda name: name.startswith(CAPACITORS)).get(
        "metal3", [])
    return placer.Subcell(cell, snap(outline.x1), snap(outline.y1), labels, layers)


def snapped(rect):
    return Rect(*(snap(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)))


def check_pins(layout, subcell):
    """Each pin of the plan on the built cell's edge, where the plan put it."""
    for net, (layer, rect) in layout.pins.items():
        if (net not in subcell.pins or (layer, snapped(rect)) not in [
                (found_layer, snapped(found)) for found_layer, found in subcell.pins[net]]):
            raise LayoutError(f"{subcell.name}: pin {net} is not where the plan put it, {rect.text()} on {layer}")
        if not (abs(rect.x0) < GRID or abs(rect.x1 - subcell.width) < GRID):
            raise LayoutError(f"{subcell.name}: pin {net} is not on the cell's edge")
    if (abs(subcell.width - layout.width) > GRID or abs(subcell.height - layout.height) > GRID):
        raise LayoutError(f"{subcell.name}: the built cell is {subcell.width:g} x {subcell.height:g} um, the plan "
                          f"{layout.width:g} x {layout.height:g} um; a generated device reaches past the plan")


def halo_text(subcell):
    lines = [f"# Halo of {subcell.name}: the spacing (um) that a neighbour's shapes must keep from each edge, by "
             f"layer. Generated by hipnel.layout from the built layout.", "",
             f"width = {subcell.width:.3f}", f"height = {subcell.height:.3f}"]
    for layer, sides in subcell.halo().items():
        lines += ["", f"[{layer}]"] + [f"{side} = {value:.3f}" for side, value in sides.items()]
    return "\n".join(lines) + "\n"


def check_instances(layout, out, cell):
    """Each subcell's pins where the plan put them, after Magic has placed, mirrored or turned the subcell."""
    _, uses, scale, _ = read_mag(out / "mag" / f"{cell}.mag")
    for name, pins in layout.instances.items():
        use = uses.get(name)
        if not use or "transform" not in use:
            raise LayoutError(f"{cell}.mag: no placed instance {name}")
        _, _, _, labels = read_mag(out / "mag" / f"{use['cell']}.mag")
        transform = in_um(use["transform"], scale)
        for net, shapes in pins.items():
            found = [(layer, snapped(moved(rect, transform))) for layer, rect in labels.get(net, [])]
            for layer, rect in shapes:
                wanted = (layer, snapped(rect))
                if wanted not in found:
                    raise LayoutError(f"{cell}: pin {net} of instance {name} landed at "
                                      f"{', '.join(r.text() for _, r in found) or 'nowhere'}, the plan expects "
                                      f"{rect.text()}")


def build(cell=CELL, table=design.TABLE, out=ROOT / "build", floorplans=placer.FLOORPLANS, subcells=None,
          netlist=None):
    """The cell's layout, GDS, LEF and halo from its floorplan, with every cell it places already built in `out`."""
    out = Path(out).resolve()
    placed = {name: record(name, out) for name in (subcells or [])}
    layout = plan(cell, table, floorplans, placed, netlist)
    rc = magicrc()
    for folder in ("tcl", "mag", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    files = outputs(cell, out)
    for path in files.values():
        path.unlink(missing_ok=True)
    tcl = out / "tcl" / f"{cell}.tcl"
    tcl.write_text(script(cell, layout, out, table, floorplans))
    run_magic(tcl, out, rc)
    missing = [str(path) for key, path in files.items()
               if key != "halo" and (not path.is_file() or path.stat().st_size == 0)]
    if missing:
        raise LayoutError(f"magic left no {', '.join(missing)}")
    check_cells(layout, out, cell)
    check_instances(layout, out, cell)
    built = record(cell, out)
    check_pins(layout, built)
    files["halo"].write_text(halo_text(built))
    return files


# Each cell after the cells that it places
CELLS = {"hipnel_bootsw": [], "hipnel_nls": ["hipnel_bootsw"]}


def build_all(table=design.TABLE, out=ROOT / "build"):
    return {cell: build(cell, table, out, subcells=subcells) for cell, subcells in CELLS.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        built = build_all(*argv[:1])
    except LayoutError as error:
        print(f"hipnel.layout: {error}", file=sys.stderr)
        return 1
    for files in built.values():
        for path in files.values():
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
