import dataclasses
import tomllib
from pathlib import Path

from . import ROOT

TABLE = ROOT / "design" / "hipnel_nls.toml"
FIRST_CUT = ROOT / "design" / "first_cut.toml"
FLOORPLANS = ROOT / "floorplans"
SHIFTER = "hipnel_nls"


class DesignError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int = 1

    @property
    def kit_name(self):
        return f"sky130_fd_pr__{self.model}"


def load(path=TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    return table


def devices(cell, path=TABLE):
    """The devices of one cell, in the order of the table."""
    table = load(path)
    if cell not in table:
        raise DesignError(f"{path}: no cell {cell}")
    found = []
    for name, entry in table[cell].items():
        if not isinstance(entry, dict) or "model" not in entry:
            continue
        try:
            found.append(Device(name, entry["model"], float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1))))
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{path}: {cell}.{name}: {error!r}") from None
    return {device.name: device for device in found}


def device(cell, name, path=TABLE):
    found = devices(cell, path)
    if name not in found:
        raise DesignError(f"{path}: the device table has no {cell}.{name}")
    return found[name]


def pullup(path=TABLE):
    """The stage pull-up that each switch's BOOT drives."""
    return device(SHIFTER, "pullup", path)


def island(cell, path=TABLE):
    """Drawn size of the isolated p-well (um), inside its n-well ring."""
    entry = load(path).get(cell, {}).get("island")
    if not entry:
        raise DesignError(f"{path}: {cell} has no island")
    return float(entry["pwell_w"]), float(entry["pwell_h"])


# The nets that a deep n-well's ring may be tied to
WELL_TIES = ("vdd", "vss")


def deep_nwell(cell, folder=FLOORPLANS):
    """The net of the ring that ties the deep n-well under a cell's island, from its floorplan."""
    path = Path(folder) / f"{cell}.toml"
    rings = [well.get("ring") for well in load(path).get("well", []) if well.get("kind") == "island"]
    if len(rings) != 1:
        raise DesignError(f"{path}: {len(rings)} islands, where the deep n-well's tie needs one")
    if rings[0] not in WELL_TIES:
        raise DesignError(f"{path}: the island's ring is on {rings[0]!r}, not on {' or '.join(WELL_TIES)}")
    return rings[0]


def deep_nwell_level(cell, vdd, folder=FLOORPLANS):
    """The deep n-well's level (V) against VSS under a cell's island, at a supply of vdd."""
    return vdd if deep_nwell(cell, folder) == "vdd" else 0.0


def islands(path=TABLE):
    """The drawn island of every cell that has one, as {cell: (width, height)} (um)."""
    return {cell: island(cell, path) for cell, entries in load(path).items() if "island" in entries}


def table_text(header, cells, islands=None):
    """A device table: a comment line, then each cell's island and its devices, in the given order. The cells are
    {cell: {name: Device}}."""
    islands = islands or {}
    lines = [f"# {header}", ""]
    for cell, found in cells.items():
        if cell in islands:
            width, height = islands[cell]
            lines += [f"[{cell}.island]", f"pwell_w = {width:.4g}", f"pwell_h = {height:.4g}", ""]
        for device in found.values():
            lines += [f"[{cell}.{device.name}]", f'model = "{device.model}"', f"w = {device.w:g}", f"l = {device.l:g}"]
            lines += [f"nf = {device.nf}"] if device.nf > 1 else []
            lines.append("")
    return "\n".join(lines[:-1]) + "\n"
