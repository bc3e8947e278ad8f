import dataclasses
import tomllib
from pathlib import Path

from . import ROOT

TABLE = ROOT / "design" / "hipnel_nls.toml"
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


def pullup(path=TABLE):
    """The stage pull-up that each switch's BOOT drives."""
    return devices(SHIFTER, path)["pullup"]


def island(cell, path=TABLE):
    """Drawn size of the isolated p-well (um), inside its n-well ring."""
    entry = load(path).get(cell, {}).get("island")
    if not entry:
        raise DesignError(f"{path}: {cell} has no island")
    return float(entry["pwell_w"]), float(entry["pwell_h"])
