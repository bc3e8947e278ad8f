import dataclasses
from pathlib import Path

import jinja2

from . import ROOT, design, mos, standby

TEMPLATES = ROOT / "templates"
CELLS = ("hipnel_bootsw", design.SHIFTER)


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def number(value):
    """A size as written on an instance: a number, or a parameter expression in braces as it stands."""
    return value if isinstance(value, str) else f"{value:.6g}"


def linear(slope, offset, width):
    """slope * width + offset, written for a width that is a number or a parameter expression in braces."""
    if not isinstance(width, str):
        return number(slope * width + offset)
    expression = f"{slope:.12g}*({width.removeprefix('{').removesuffix('}')})"
    return "{" + expression + (f"+{offset:.12g}" if offset else "") + "}"


def diffusion(device):
    """The drain and source areas and perimeters of a transistor, as written on its instance."""
    (drain_area, drain_perimeter), (source_area, source_perimeter) = (
        [linear(*part, device.w) for part in mos.diffusion(device.nf, terminal)] for terminal in ("d", "s"))
    return f"ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}"


def instance_lines(devices):
    def find(name):
        if name not in devices:
            raise design.DesignError(f"the device table has no {name}")
        return devices[name]

    def fet(name, drain, gate, source, bulk, instance=None):
        """One transistor; a table entry that stands for a matched pair is written once for each instance."""
        device = find(name)
        fingers = f" nf={device.nf}" if device.nf > 1 else ""
        return (f"X{(instance or name).upper()} {drain} {gate} {source} {bulk} {device.kit_name} "
                f"w={number(device.w)} l={number(device.l)}{fingers} {diffusion(device)}")

    def cap(name, top, bottom):
        device = find(name)
        return f"X{name.upper()} {top} {bottom} {device.kit_name} w={number(device.w)} l={number(device.l)}"

    return {"fet": fet, "cap": cap}


def render(template, cell, table=design.TABLE, devices=None, **extra):
    """One generated netlist or deck: the template filled with the sizes of one cell of the device table, or with
    the devices given ({name: Device})."""
    devices = design.devices(cell, table) if devices is None else devices
    text = environment().get_template(template).render(
        table=shown(table),
        template=f"templates/{template}", **instance_lines(devices), devices=devices, **extra)
    return text


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def schematics(table=design.TABLE):
    """The schematic of every cell, as one netlist, written from the device table."""
    return "".join(render(f"{cell}.spice.j2", cell, table) for cell in CELLS)


def netlist(cells, table=design.TABLE):
    """The schematic of every cell, as one netlist, from devices given as {cell: {name: Device}}."""
    return "".join(render(f"{cell}.spice.j2", cell, table, devices=cells[cell]) for cell in CELLS)


def parameter(cell, device, field):
    """The name of the .param that stands for one size in a parametric netlist."""
    return f"{cell}__{device}__{field}"


def sizes(cells):
    """Every width and length of the cells ({cell: {name: Device}}) under its parameter's name."""
    return {parameter(cell, name, field): getattr(device, field)
            for cell, found in cells.items() for name, device in found.items() for field in ("w", "l")}


def standing(cells):
    """The cells with every width and length replaced by its parameter, in braces."""
    return {cell: {name: dataclasses.replace(device, w="{" + parameter(cell, name, "w") + "}",
                                             l="{" + parameter(cell, name, "l") + "}")
                   for name, device in found.items()} for cell, found in cells.items()}


def parametric(cells, table=design.TABLE):
    """The netlist of netlist() with every width and length a .param, and those parameters at the given sizes:
    (netlist, {parameter: value})."""
    return netlist(standing(cells), table), sizes(cells)


def load_line(table=design.TABLE, pullup=None):
    """The stage pull-up that the bootstrap bench hangs on BOOT: the table's, or the device given."""
    pullup = design.pullup(table) if pullup is None else pullup
    return instance_lines({"pullup": pullup})["fet"]("pullup", "stage", "boot", "vdd", "vdd")


def views(table=design.TABLE):
    """Every generated schematic and bench, as {path of the built file under the project: text}. Its committed copy
    lies at the same path without build/."""
    return {"build/cells/hipnel_bootsw.spice": render("hipnel_bootsw.spice.j2", "hipnel_bootsw", table),
            "build/cells/hipnel_nls.spice": render("hipnel_nls.spice.j2", design.SHIFTER, table),
            "build/benches/bootstrap.sp": render("bootstrap.sp.j2", "hipnel_bootsw", table,
                                                 load_line=load_line(table)),
            "build/benches/standby.sp": environment().get_template("standby.sp.j2").render(
                template="templates/standby.sp.j2", **standby.bench())}
