import dataclasses
from pathlib import Path

from . import ROOT, design
from .geometry import CONTACT, M1_WIDTH, M2_WIDTH, TAP, Drawing, LayoutError, Rect, snap
from .mos import GATE_TO_DIFF_CONTACT, Mos, check_device

FLOORPLANS = design.FLOORPLANS

# KIT RULES (um)
NWELL_OUTSIDE_DNW = 0.4  # nwell.5a: ring from 0.4 outside to 1.03 inside the deep n-well edge
NWELL_INSIDE_DNW = 1.03
RING = NWELL_OUTSIDE_DNW + NWELL_INSIDE_DNW
PTAP_TO_NWELL = 0.13
NDIFF_TO_NWELL = 0.34
MV_DIFF_TO_LV_NWELL = 0.885  # HVI grows 0.185 past the diffusion, hvi.5 wants 0.7 more
MV_TO_LV_DIFF = 0.37
LV_DIFF = 0.27
DIFF_TO_TAP = 0.27
POLY_CONTACT_TO_PTAP = 0.235  # licon.9 with psdm.5a
PFET_NWELL_ENCLOSURE = 0.18
GENERATOR_NWELL_OVER_CONTACT = 0.015  # the generator's n-well beyond the poly of a contact, as it draws it
NTAP_NWELL_ENCLOSURE = 0.18
CAP_SHIFT = 0.73  # the generator centres the plate and its contact strip together
CAP_STRIP = 1.66  # bottom plate beyond the MIM on the contact side
CAP_PLATE = 0.14  # bottom plate beyond the MIM on the other three sides
MIM_TO_METAL3 = 1.4  # capm.11 in Magic (1.34) and met3 to bottom plate (capm.2b, 1.2)
VIA_HALF = 0.18  # via1 landing, long side
PITCH = 0.5  # metal2 tracks
TRACK_CLEARANCE = 0.14 + VIA_HALF  # from a pad of another net to a track's via

# Spacing that a neighbour's shapes must keep from a cell's, on the layers that a halo records
HALO_SPACING = {"metal3": 1.2, "dnwell": 6.3, "nwell": 4.1}

# Least spacing between shapes of two wells, by class
WELL_SPACING = {("dnwell", "dnwell"): 6.3, ("dnwell", "nwell"): 4.5, ("dnwell", "nwell5"): 4.5,
                ("nwell", "nwell5"): 2.0, ("nwell", "nwell"): 1.27, ("nwell5", "nwell5"): 2.0,
                ("ndiff", "nwell"): NDIFF_TO_NWELL, ("ndiff", "nwell5"): NDIFF_TO_NWELL,
                ("ptap", "nwell"): PTAP_TO_NWELL, ("ptap", "nwell5"): PTAP_TO_NWELL}

KINDS = {"island": ("nfet_01v8", "nfet_g5v0d10v5"), "substrate": ("nfet_01v8", "nfet_g5v0d10v5"),
         "nwell": ("pfet_01v8",), "nwell5": ("pfet_g5v0d10v5",)}
TAPS = {"island": "ring", "substrate": "strip", "nwell": "strip", "nwell5": "guard"}
SIDES = ("left", "right")


def minimum_island(devices):
    """The smallest p-well (um) that holds MN1 and MN2 side by side inside the p-tap ring, with room for a poly
    contact on either side of the row. The sizing draws the island's first cut from it."""
    mn1, mn2 = Mos(devices["mn1"]), Mos(devices["mn2"])
    across = (MV_DIFF_TO_LV_NWELL + 2 * mn1.diff_half_length + MV_TO_LV_DIFF + 2 * mn2.diff_half_length
              + DIFF_TO_TAP + TAP + PTAP_TO_NWELL)
    up = 2 * (PTAP_TO_NWELL + TAP + POLY_CONTACT_TO_PTAP + max(mn1.gate_y, mn2.gate_y) + CONTACT / 2)
    return snap(across), snap(up)


# FLOORPLAN DATA
KEYS = {"cell": (),
        "well": ("name", "kind", "net", "ring", "tap", "pwell", "devices", "channel", "x", "y", "right_of", "gap",
                 "above", "lift", "faces", "margin", "tie", "joins", "align", "on_axis"),
        "channel": ("name", "above", "tracks", "gap"),
        "capacitor": ("device", "channel", "stack", "bottom", "margin"),
        "instance": ("name", "cell", "orientation", "x", "y", "right_of", "gap", "above", "rise"),
        "drop": ("instance", "pin", "channel", "offset"),
        "axis": (),
        "equal": ("nets", "tolerance"),
        "pin": ("net", "edge", "on", "use", "direction")}


def load(cell, folder=FLOORPLANS):
    path = Path(folder) / f"{cell}.toml"
    try:
        data = design.load(path)
    except design.DesignError as error:
        raise LayoutError(str(error)) from None
    if data.get("cell") != cell:
        raise LayoutError(f"{path}: names cell {data.get('cell')!r}, not {cell}")
    unknown = [key for key in data if key not in KEYS]
    for key, allowed in KEYS.items():
        entries = data.get(key, [])
        for entry in entries if isinstance(entries, list) else [entries]:
            if isinstance(entry, dict):
                unknown += [f"{key}.{name}" for name in entry if name not in allowed]
    if unknown:
        raise LayoutError(f"{path}: unknown {', '.join(unknown)}")
    return data


KIT_PREFIX = "sky130_fd_pr__"


@dataclasses.dataclass
class Schematic:
    """What the placer reads of a cell's schematic: each device with its size and the nets of its terminals (d, g,
    s, b of a transistor, top and bottom of a capacitor), and each subcell instance with its nets by port."""

    devices: dict  # name: design.Device
    nets: dict  # device name: {terminal: net}
    instances: dict  # name: (cell, {port: net})


def connections(netlist, cell):
    """The schematic of `cell` in a netlist that also holds the subcircuits it instantiates."""
    ports, lines, inside = {}, {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1]
            ports[inside] = words[2:]
            lines[inside] = []
        elif words[0].lower() == ".ends":
            inside = None
        elif inside:
            lines[inside].append(line.strip())
    if cell not in lines:
        raise LayoutError(f"the schematic has no subcircuit {cell}")
    devices, nets, instances = {}, {}, {}
    for line in lines[cell]:
        words = line.split()
        if words[0][0] not in "Xx":
            raise LayoutError(f"{cell}: cannot read {line!r}, only subcircuit instances are drawn")
        name = words[0][1:].lower()
        terminals = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        kind = terminals.pop() if terminals else ""
        if kind in ports:
            if len(terminals) != len(ports[kind]):
                raise LayoutError(f"{cell}: {name} gives {len(terminals)} nets to the {len(ports[kind])} ports of "
                                  f"{kind}")
            instances[name] = (kind, dict(zip(ports[kind], terminals)))
            continue
        roles = ("d", "g", "s", "b") if len(terminals) == 4 else ("top", "bottom")
        if not kind.startswith(KIT_PREFIX) or len(terminals) != len(roles):
            raise LayoutError(f"{cell}: cannot read the nets of {line!r}")
        try:
            devices[name] = design.Device(name, kind[len(KIT_PREFIX):], float(parameters["w"]),
                                          float(parameters["l"]), int(parameters.get("nf", 1)))
        except (KeyError, ValueError) as error:
            raise LayoutError(f"{cell}: cannot read the size of {line!r}: {error!r}") from None
        nets[name] = dict(zip(roles, terminals))
    if not devices and not instances:
        raise LayoutError(f"the schematic has no devices of {cell}")
    return Schematic(devices, nets, instances)


@dataclasses.dataclass
class Subcell:
    """What a placer needs of a cell that is already built: its size, its pins and its halo shapes."""

    name: str
    width: float
    height: float
    pins: dict  # net: [(layer, Rect)]
    layers: dict  # halo layer: [Rect]

    def halo(self):
        """Per halo layer and side, the spacing that a neighbour must keep from that edge."""
        found = {}
        for layer, rects in self.layers.items():
            if not rects:
                continue
            box = Rect.cover(rects)
            spacing = HALO_SPACING[layer]
            insets = {"left": box.x0, "bottom": box.y0, "right": self.width - box.x1, "top": self.height - box.y1}
            found[layer] = {side: snap(max(0.0, spacing - inset)) for side, inset in insets.items()}
        return found


ORIENTATIONS = {"N": (1, 0, 0, 1), "FN": (-1, 0, 0, 1), "S": (-1, 0, 0, -1), "FS": (1, 0, 0, -1)}
MAGIC_ORIENTATIONS = {"N": "0", "FN": "h", "S": "180", "FS": "v"}


def transform(rect, subcell, orientation, x, y):
    """A rectangle of `subcell` placed with `orientation`, its lower left corner at (x, y)."""
    a, b, c, d = ORIENTATIONS[orientation]
    corners = [(a * px + b * py, c * px + d * py) for px, py in ((rect.x0, rect.y0), (rect.x1, rect.y1))]
    outline = [(a * px + b * py, c * px + d * py) for px, py in ((0, 0), (subcell.width, subcell.height))]
    dx, dy = x - min(px for px, _ in outline), y - min(py for _, py in outline)
    return Rect(min(px for px, _ in corners) + dx, min(py for _, py in corners) + dy,
                max(px for px, _ in corners) + dx, max(py for _, py in corners) + dy)


# THE PLACER
@dataclasses.dataclass
class Well:
    name: str
    kind: str
    net: str
    data: dict
    mos: list
    channel: str
    side: int  # 1 where the channel lies above the well
    box: Rect = None  # outer edge
    strip: Rect = None  # tap strip
    rail: Rect = None  # metal1 over the strip
    rings: list = dataclasses.field(default_factory=list)  # (net, side of the tap ring that faces the channel)
    classes: dict = dataclasses.field(default_factory=dict)  # well class: [Rect], for the spacing check
    metal: tuple = (0.0, 0.0)  # lowest and highest metal1 of the devices

    def shift(self, dx, dy):
        for device in self.mos:
            device.x, device.y = snap(device.x + dx), snap(device.y + dy)
        self.box = moved(self.box, dx, dy)
        self.strip = moved(self.strip, dx, dy)
        self.metal = (self.metal[0] + dy, self.metal[1] + dy)


def moved(rect, dx, dy):
    if rect is None:
        return None
    return Rect(snap(rect.x0 + dx), snap(rect.y0 + dy), snap(rect.x1 + dx), snap(rect.y1 + dy))


@dataclasses.dataclass
class Channel:
    name: str
    tracks: dict  # net: y
    y0: float
    y1: float
    vias: dict = dataclasses.field(default_factory=dict)  # net: [x]
    risers: dict = dataclasses.field(default_factory=dict)  # net: [(x, length)] from terminals
    drops: dict = dataclasses.field(default_factory=dict)  # net: length of the drops from instance pins
    drop_x: dict = dataclasses.field(default_factory=dict)  # net: [x]


@dataclasses.dataclass
class Plan:
    drawing: Drawing
    width: float
    height: float
    pins: dict  # net: (layer, Rect)
    instances: dict  # instance: {net: [(layer, Rect)]}, each subcell's pins where this cell puts them
    lengths: dict  # net: route length (um) of each net that the floorplan asks to be routed alike
    capm: Rect = None


def entries(data, key):
    found = data.get(key, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) and entry.get("name") for entry in found):
        raise LayoutError(f"{data.get('cell')}: every [[{key}]] needs a name")
    return {entry["name"]: entry for entry in found}


class Placer:
    def __init__(self, floorplan, schematic, table, subcells=None):
        self.data = floorplan
        self.cell = floorplan.get("cell", "?")
        self.devices = schematic.devices
        self.nets = schematic.nets
        self.schematic = schematic
        self.table = table
        self.subcells = subcells or {}
        self.draw = Drawing()
        self.well_data = self.present_wells(entries(floorplan, "well"))
        self.channel_data = entries(floorplan, "channel")
        self.instance_data = entries(floorplan, "instance")
        self.wells = {}
        self.channels = {}
        self.uses = {}  # instance name: (Subcell, orientation, x, y)
        self.instance_pins = {}
        self.lengths = {}  # net: route length of an equal-length group
        self.columns = []  # the drops' metal3
        self.reach = {}  # (channel, net): x that a track must reach besides its vias

    def fail(self, message):
        raise LayoutError(f"{self.cell}: {message}")

    def present_wells(self, wells):
        """The wells with each device entry written {name = ..., optional = true} left out where the schematic lacks
        the device, and a well left out whose every entry is so."""
        def wanted(item):
            return isinstance(item, str) or not item.get("optional") or item.get("name") in self.devices

        found = {}
        for name, entry in wells.items():
            devices = [item for item in entry.get("devices", []) if wanted(item)]
            if devices or not entry.get("devices"):
                found[name] = dict(entry, devices=devices) if "devices" in entry else entry
        return found

    # DEVICES
    def check_devices(self):
        placed = {}
        for well in self.well_data.values():
            for item in well.get("devices", []):
                name = item if isinstance(item, str) else item.get("name")
                placed.setdefault(name, []).append(f"well {well['name']}")
        capacitor = self.data.get("capacitor", {}).get("device")
        if capacitor:
            placed.setdefault(capacitor, []).append("the capacitor")
        for name, where in placed.items():
            if name not in self.devices:
                self.fail(f"the floorplan places {name}, which the schematic lacks")
            if len(where) > 1:
                self.fail(f"{name} is placed twice, in {' and '.join(where)}")
        missing = [name for name in self.devices if name not in placed]
        if missing:
            self.fail(f"device {', '.join(missing)} has no well in the floorplan")
        for device in self.devices.values():
            check_device(device)
        if capacitor and self.devices[capacitor].model != "cap_mim_m3_1":
            self.fail(f"{capacitor} is a {self.devices[capacitor].model}; the floorplan draws a cap_mim_m3_1")

    # WELLS
    def resolve(self, kind, name, asked_by, done, entries, build):
        """A well or a channel, built when first asked for; one placed relative to itself is an error."""
        if name in done:
            if done[name] is None:
                self.fail(f"{kind} {name} is placed relative to itself, through {asked_by}")
            return done[name]
        if name not in entries:
            self.fail(f"{asked_by} names no {kind} {name}")
        done[name] = None
        done[name] = build(entries[name])
        return done[name]

    def well(self, name, asked_by):
        return self.resolve("well", name, asked_by, self.wells, self.well_data, self.build_well)

    def build_well(self, entry):
        name, kind = entry["name"], entry.get("kind")
        if kind not in KINDS:
            self.fail(f"well {name} is of kind {kind!r}; the placer draws {', '.join(KINDS)}")
        if not entry.get("tap"):
            self.fail(f"well {name} has no tap")
        if entry["tap"] != TAPS[kind]:
            self.fail(f"well {name}: a {kind} well takes a {TAPS[kind]} tap, not a {entry['tap']}")
        if not entry.get("net"):
            self.fail(f"well {name} has no net")
        row = []
        for item in entry.get("devices", []):
            item = {"name": item} if isinstance(item, str) else item
            device = self.devices[item["name"]]
            if device.model not in KINDS[kind]:
                self.fail(f"{device.name} is a {device.model}; a {kind} well holds {' or '.join(KINDS[kind])}")
            row.append((Mos(device), float(item.get("gap", 0.0))))
        if not row:
            self.fail(f"well {name} holds no device")
        well = Well(name, kind, entry["net"], entry, [device for device, _ in row], entry.get("channel", ""),
                    self.channel_side(entry))
        self.lay_out(well, row)
        if entry.get("on_axis"):
            device = next((device for device in well.mos if device.name == entry["on_axis"]), None)
            if device is None:
                self.fail(f"well {name} puts {entry['on_axis']} on the axis, and holds no such device")
            dx = self.axis() - device.x
        elif "x" in entry:
            dx = float(entry["x"])
        elif entry.get("right_of"):
            dx = self.well(entry["right_of"], f"well {name}").box.x1 + float(entry.get("gap", 0.0))
        else:
            dx = 0.0
        if "y" in entry:
            dy = float(entry["y"]) - well.box.y0
        elif entry.get("above"):
            channel = self.channel(entry["above"], f"well {name}")
            dy = channel.y1 - well.metal[0] + float(entry.get("lift", 0.0))
        else:
            dy = -well.box.y0
        well.shift(dx, dy)
        self.draw_well(well)
        return well

    def channel_side(self, entry):
        channel = self.channel_data.get(entry.get("channel"))
        if channel is None:
            self.fail(f"well {entry['name']} routes to no channel {entry.get('channel')!r}")
        faces = entry.get("faces")
        if faces not in (None, "up", "down"):
            self.fail(f"well {entry['name']} faces {faces!r}, neither up nor down")
        if faces == "down" or (faces is None and entry.get("above") == channel["name"]):
            return -1
        if faces == "up" or (faces is None and entry["name"] in channel.get("above", [])):
            return 1
        self.fail(f"well {entry['name']}'s channel {channel['name']} lies neither above it nor below it")

    def lay_out(self, well, row):
        """The row in the well's own frame: the well's left edge on x = 0 and the diffusion edge away from the
        channel on y = 0."""
        kind, side = well.kind, well.side
        for device, _ in row:
            device.top, device.bottom = side > 0, side < 0
            device.guard = kind == "nwell5"
            device.polycov = 50 if device.l >= 0.5 and kind != "island" else 100
        # the diffusion edges away from the channel line up on y = 0, or with align = "channel" the edges that face
        # it, which shortens the small devices' risers
        tallest = max(device.finger_w for device, _ in row)
        align = well.data.get("align", "tap")
        if align not in ("tap", "channel"):
            self.fail(f"well {well.name}: align {align!r} is neither tap nor channel")
        for device, _ in row:
            offset = tallest - device.finger_w if align == "channel" else 0.0
            device.y = snap(side * (device.finger_w / 2 + offset))
        margin_left, margin_right = (float(value) for value in well.data.get("margin", (0.3, 0.3)))
        ends = {"island": RING, "nwell": PFET_NWELL_ENCLOSURE}
        x = ends.get(kind, 0.0) + margin_left
        previous = None
        for device, gap in row:
            if kind == "nwell5":
                space, half = 0.0, device.guard_ring()[2]
            else:
                space = (MV_TO_LV_DIFF if device.thick or previous.thick else LV_DIFF) if previous else 0.0
                half = device.diff_half_length
            device.x = snap(x + space + gap + half)
            x = device.x + half
            previous = device
        end = x + margin_right + ends.get(kind, 0.0)
        if kind == "island":
            self.lay_out_island(well)
        elif kind == "nwell5":
            well.box = Rect.cover(self.guard_wells(well))
        else:
            if side > 0:
                strip = Rect(0, -DIFF_TO_TAP - TAP, end, -DIFF_TO_TAP)
            else:
                strip = Rect(0, DIFF_TO_TAP, end, DIFF_TO_TAP + TAP)
            if kind == "nwell":
                strip = Rect(PFET_NWELL_ENCLOSURE, strip.y0, end - PFET_NWELL_ENCLOSURE, strip.y1)
            well.strip = strip
            rail = Rect(0, strip.cy - 0.145, end, strip.cy + 0.145)
            well.box = Rect.cover([rail] + [self.extent(device) for device in well.mos])
        shapes = [device.pad(x) for device in well.mos for x, _ in device.columns()]
        shapes += [pad for device in well.mos for pad in device.gate_pads(side)]
        well.metal = (min(rect.y0 for rect in shapes), max(rect.y1 for rect in shapes))

    def lay_out_island(self, well):
        size = well.data.get("pwell", "table")
        try:
            if size == "table":
                pwell_w, pwell_h = design.island(self.cell, self.table)
            elif size == "fit":
                pwell_w = pwell_h = None
            else:
                pwell_w, pwell_h = (float(value) for value in size)
        except (design.DesignError, KeyError, TypeError, ValueError) as error:
            self.fail(f"island {well.name}: {error}")
        first, last = well.mos[0], well.mos[-1]
        clear_tap = DIFF_TO_TAP + TAP + PTAP_TO_NWELL
        gate = POLY_CONTACT_TO_PTAP + TAP + PTAP_TO_NWELL
        side = well.side

        def clear(device):
            return MV_DIFF_TO_LV_NWELL if device.thick else clear_tap

        low = min(device.y - (device.finger_w / 2 + clear(device) if side > 0 else device.gate_y + CONTACT / 2 + gate)
                  for device in well.mos)
        high = max(device.y + (device.gate_y + CONTACT / 2 + gate if side > 0 else device.finger_w / 2 + clear(device))
                   for device in well.mos)
        left = first.x - first.diff_half_length - clear(first)
        right = last.x + last.diff_half_length + clear(last)
        needed_w, needed_h = snap(right - left), snap(high - low)
        if pwell_w is None:
            pwell_w, pwell_h = needed_w, needed_h
        for value in (pwell_w, pwell_h):
            if not 0 < value < 100:
                self.fail(f"island {well.name}: size {value} um is not a size the layout can draw")
        pwell_w, pwell_h = snap(pwell_w), snap(pwell_h)
        if pwell_w + 1e-9 < needed_w or pwell_h + 1e-9 < needed_h:
            self.fail(f"island {well.name}: p-well {pwell_w:g} x {pwell_h:g} um is too small for "
                      f"{', '.join(device.name for device in well.mos)} and the p-tap ring, which need "
                      f"{needed_w:g} x {needed_h:g} um")
        # the row centred in the p-well
        dx = snap(RING + (pwell_w - needed_w) / 2 - left)
        for device in well.mos:
            device.x = snap(device.x + dx)
        bottom = snap(low - (pwell_h - needed_h) / 2 - RING)
        well.box = Rect(0, bottom, snap(pwell_w + 2 * RING), snap(bottom + pwell_h + 2 * RING))

    def guard_wells(self, well):
        """The n-well that the generator draws around each guarded device."""
        boxes = []
        for device in well.mos:
            _, _, well_x, well_y = device.guard_ring()
            boxes.append(Rect.around(device.x, device.origin_y, well_x, well_y))
        return boxes

    def generator_nwell(self, device):
        """The n-well that the generator draws around an unguarded PMOS: 0.18 um beyond its diffusion and its poly,
        and 0.015 um beyond a poly contact."""
        top = device.reach(1) + (GENERATOR_NWELL_OVER_CONTACT if device.top else PFET_NWELL_ENCLOSURE)
        bottom = device.reach(-1) + (GENERATOR_NWELL_OVER_CONTACT if device.bottom else PFET_NWELL_ENCLOSURE)
        half = device.diff_half_length + PFET_NWELL_ENCLOSURE
        return Rect(device.x - half, device.y - bottom, device.x + half, device.y + top)

    def extent(self, device):
        return Rect(device.x - device.diff_half_length, device.y - device.reach(-1), device.x + device.diff_half_length,
                    device.y + device.reach(1))

    def draw_well(self, well):
        if well.kind == "island":
            self.draw_island(well)
        elif well.kind == "nwell5":
            well.classes = {"nwell5": self.guard_wells(well)}
        else:
            self.draw_strip(well)
        for device in well.mos:
            self.place_device(device)

    def draw_strip(self, well):
        strip, net = well.strip, well.net
        diffusion, contact = ("psubdiff", "psubdiffcont") if well.kind == "substrate" else ("nsubdiff", "nsubdiffcont")
        self.draw.paint(diffusion, strip)
        self.draw.paint("locali", strip)
        self.draw.paint(contact, strip.grow(-0.3, 0))
        well.rail = Rect(strip.x0, snap(strip.cy - 0.145), strip.x1, snap(strip.cy + 0.145))
        self.draw.paint("metal1", well.rail, net)
        self.draw.paint("mcon", Rect(strip.x0 + 0.36, strip.cy - CONTACT / 2, strip.x1 - 0.36, strip.cy + CONTACT / 2))
        diffusions = [Rect.around(device.x, device.y, device.diff_half_length, device.finger_w / 2)
                      for device in well.mos]
        if well.kind == "substrate":
            well.classes = {"ndiff": diffusions, "ptap": [strip]}
            return
        nwell = Rect.cover([rect.grow(PFET_NWELL_ENCLOSURE) for rect in diffusions]
                           + [strip.grow(NTAP_NWELL_ENCLOSURE), Rect(well.box.x0, strip.y0, well.box.x1, strip.y1)])
        joined = well.data.get("joins")
        if joined:
            island = self.well(joined, f"well {well.name}")
            if island.kind != "island" or island.data.get("ring") != well.net:
                self.fail(f"well {well.name} joins {joined}, which is no island with its ring on {well.net}")
            if nwell.y0 >= island.box.y1 - RING:
                nwell = Rect(nwell.x0, island.box.y1 - RING, nwell.x1, nwell.y1)
            else:
                nwell = Rect(nwell.x0, nwell.y0, nwell.x1, max(nwell.y1, island.box.y0 + RING))
        self.draw.paint("nwell", nwell)
        well.classes = {"nwell": [nwell] + [self.generator_nwell(device) for device in well.mos]}
        well.box = Rect.cover([well.box, nwell])

    def draw_island(self, well):
        outline = well.box
        pwell = outline.grow(-RING)
        ptap = pwell.grow(-PTAP_TO_NWELL)
        ntap = outline.grow(-(RING - TAP) / 2)
        for part in (Rect(outline.x0, outline.y0, outline.x1, outline.y0 + RING),
                     Rect(outline.x0, outline.y1 - RING, outline.x1, outline.y1),
                     Rect(outline.x0, outline.y0, outline.x0 + RING, outline.y1),
                     Rect(outline.x1 - RING, outline.y0, outline.x1, outline.y1)):
            self.draw.paint("nwell", part)
        dnwell = outline.grow(-NWELL_OUTSIDE_DNW)
        self.draw.paint("dnwell", dnwell)
        self.draw.paint("pwell", pwell)
        self.draw.tap_ring(ntap, "nsubdiff", "nsubdiffcont")
        self.draw.tap_ring(ptap, "psubdiff", "psubdiffcont")
        ring_net = well.data.get("ring")
        if not ring_net:
            self.fail(f"island {well.name} has no ring net")

        def facing(ring):
            return Rect(ring.x0, ring.y1 - TAP, ring.x1, ring.y1) if well.side > 0 else Rect(ring.x0, ring.y0,
                                                                                             ring.x1, ring.y0 + TAP)
        well.rings = [(well.net, facing(ptap)), (ring_net, facing(ntap))]
        well.classes = {"dnwell": [dnwell], "nwell": [outline]}

    def place_device(self, device):
        channel = ("mv" if device.thick else "") + ("pmos" if device.pmos else "nmos")
        inner = device.contact_x - GATE_TO_DIFF_CONTACT
        self.draw.place(f"x{device.name}", device.device.kit_name, device.x, device.origin_y, device.parameters(),
                        (channel,), Rect.around(device.x, device.y, inner, device.finger_w / 2))
        nets = self.nets[device.name]
        for x, role in device.columns():
            self.draw.metal("metal1", device.pad(x), nets[role])
        for pad in device.gate_pads(1 if device.top else -1):
            self.draw.metal("metal1", pad, nets["g"])

    # CHANNELS
    def channel(self, name, asked_by):
        return self.resolve("channel", name, asked_by, self.channels, self.channel_data, self.build_channel)

    def build_channel(self, entry):
        name = entry["name"]
        below = [self.well(well, f"channel {name}") for well in entry.get("above", [])]
        if not below:
            self.fail(f"channel {name} lies above no well")
        tracks = entry.get("tracks", [])
        if not tracks or len(set(tracks)) != len(tracks):
            self.fail(f"channel {name} needs its tracks, each net once")
        first = snap(max(well.metal[1] for well in below) + TRACK_CLEARANCE + float(entry.get("gap", 0.0)))
        placed = {net: snap(first + index * PITCH) for index, net in enumerate(tracks)}
        return Channel(name, placed, first - TRACK_CLEARANCE, snap(placed[tracks[-1]] + TRACK_CLEARANCE))

    # ROUTES
    def route(self, well):
        """Every terminal of the well's devices to its track, or to the well's tap strip where it is the strip's
        net."""
        channel = self.channel(well.channel, f"well {well.name}")
        for device in well.mos:
            nets = self.nets[device.name]
            for x, role in device.columns():
                net, pad = nets[role], device.pad(x)
                if well.rail is not None and net == well.net:
                    y = well.rail.cy
                    self.draw.paint("metal1", Rect(pad.x0, min(pad.cy, y), pad.x1, max(pad.cy, y)), net)
                else:
                    self.riser(well, channel, self.outer(device, x), pad.cy, net, f"{device.name}.{role}")
            for pad in device.gate_pads(well.side):
                self.riser(well, channel, pad.cx, pad.cy, nets["g"], f"{device.name}.g")
        self.tie(well, channel)

    def outer(self, device, x):
        """A contact's riser, moved to the outer edge of an end column where the poly contact beside it is in the
        way."""
        gate = device.gate_pads(1 if device.top else -1)[0]
        room = (gate.x1 - gate.x0) / 2 + 0.14 + M1_WIDTH / 2
        columns = device.columns()
        if x not in (columns[0][0], columns[-1][0]) or abs(x - gate.cx) >= room - 1e-9:
            return x
        pad = device.pad(x)
        if x < gate.cx:
            return snap(min(pad.x0 + M1_WIDTH / 2, gate.cx - room))
        gate = device.gate_pads(1 if device.top else -1)[-1]
        return snap(max(pad.x1 - M1_WIDTH / 2, gate.cx + room))

    def riser(self, well, channel, x, y_from, net, what):
        if net not in channel.tracks:
            self.fail(f"{what} is on net {net}, which has no track in channel {channel.name}")
        y = channel.tracks[net]
        self.draw.paint("metal1", Rect(x - M1_WIDTH / 2, min(y_from, y), x + M1_WIDTH / 2, max(y_from, y)), net)
        self.draw.via1(x, y, net)
        channel.vias.setdefault(net, []).append(x)
        channel.risers.setdefault(net, []).append((x, abs(y - y_from)))
        for ring_net, ring in well.rings:
            if ring_net == net and ring.x0 + TAP < x < ring.x1 - TAP:
                self.draw.mcon(x, ring.cy, net)

    def tie(self, well, channel):
        """The well's taps to their net's track, at the end that the floorplan names."""
        end = well.data.get("tie", "left")
        if well.kind == "island":
            ptap_net, ptap = well.rings[0]
            tied = any(ptap.x0 + TAP < x < ptap.x1 - TAP for x in channel.vias.get(ptap_net, []))
            taps = well.rings[1:] if tied else well.rings
        elif well.kind == "nwell5":
            taps = []
            for device in well.mos:
                guard_x, guard_y, _, _ = device.guard_ring()
                y = device.origin_y + well.side * guard_y
                taps.append((well.net, Rect(device.x - guard_x - TAP / 2, y - TAP / 2, device.x + guard_x + TAP / 2,
                                            y + TAP / 2)))
        else:
            # a strip's rail carries its net; it joins the channel only where the channel has that net's track
            taps = [(well.net, well.rail)] if well.net in channel.tracks else []
        for index, (net, tap) in enumerate(taps):
            if net not in channel.tracks:
                self.fail(f"the tap of well {well.name} is on {net}, which has no track in channel {channel.name}")
            if isinstance(end, (int, float)) and not isinstance(end, bool):
                x = snap(tap.x0 + float(end) + index * 0.5)
            elif end in SIDES and well.kind == "nwell5":
                # on the guard ring's corner, where the contact's li lies inside the ring's own
                x = snap(tap.x0 + TAP / 2) if end == "left" else snap(tap.x1 - TAP / 2)
            elif end in SIDES:
                x = snap(tap.x0 + 0.4 + index * 0.5) if end == "left" else snap(tap.x1 - 0.4 - index * 0.5)
            else:
                self.fail(f"well {well.name}: tie {end!r} is neither left, right nor a distance")
            y = channel.tracks[net]
            if well.rail is None:
                self.draw.mcon(x, tap.cy, net)
            self.draw.paint("metal1", Rect(x - M1_WIDTH / 2, min(tap.cy, y), x + M1_WIDTH / 2, max(tap.cy, y)), net)
            self.draw.via1(x, y, net)
            channel.vias.setdefault(net, []).append(x)

    def tracks(self):
        """Each track from its leftmost to its rightmost via, pin or stack."""
        for channel in self.channels.values():
            for net, y in channel.tracks.items():
                xs = channel.vias.get(net, []) + self.reach.get((channel.name, net), [])
                if not xs:
                    self.fail(f"track {net} of channel {channel.name} connects nothing")
                if len(xs) > 1:
                    half = M2_WIDTH / 2
                    self.draw.paint("metal2", Rect(max(min(xs) - half, self.outline.x0), y - half,
                                                   min(max(xs) + half, self.outline.x1), y + half), net)

    # CAPACITOR
    def capacitor(self):
        """The MIM right of the stack that climbs from its top plate's track to metal4, with a via from the bottom
        plate's track onto the plate's contact strip."""
        entry = self.data.get("capacitor")
        if not entry:
            return None
        device = self.devices[entry["device"]]
        nets = self.nets[device.name]
        channel = self.channel(entry.get("channel", ""), "the capacitor")
        try:
            stack, bottom = float(entry["stack"]), float(entry.get("bottom", 0.0))
        except (KeyError, TypeError, ValueError) as error:
            self.fail(f"capacitor {device.name}: {error!r}")
        x0 = snap(stack + 0.25 + MIM_TO_METAL3)
        y0 = snap(bottom + CAP_PLATE)
        capm = Rect(x0, y0, snap(x0 + device.w), snap(y0 + device.l))
        self.draw.place(f"x{device.name}", device.kit_name, capm.x0 + device.w / 2 + CAP_SHIFT, capm.cy,
                        {"w": snap(device.w), "l": snap(device.l)}, ("mimcap", "mimcapcontact"), capm)
        top, bottom_net = nets["top"], nets["bottom"]
        for net in (top, bottom_net):
            if net not in channel.tracks:
                self.fail(f"capacitor {device.name}: net {net} has no track in channel {channel.name}")
        y = channel.tracks[top]
        if not capm.y0 + 0.5 <= y <= capm.y1 - 0.5:
            self.fail(f"capacitor {device.name}: track {top} at y = {y:g} um misses the MIM, {capm.text()}")
        self.draw.via2(stack, y, top)
        self.draw.via3(stack, y, top)
        self.draw.paint("metal3", Rect.around(stack, y, 0.25, 0.25), top)
        self.draw.wire("metal4", stack, y, capm.x0 + 1.0, y, 0.6, top)
        self.reach.setdefault((channel.name, top), []).append(stack)
        y = channel.tracks[bottom_net]
        if not capm.y0 + 0.2 <= y <= capm.y1 - 0.2:
            self.fail(f"capacitor {device.name}: track {bottom_net} at y = {y:g} um misses the bottom plate")
        x = snap(capm.x1 + 0.1 + 0.14 + 0.3)
        self.draw.via2(x, y, bottom_net)
        self.reach.setdefault((channel.name, bottom_net), []).append(x)
        plate = Rect(capm.x0 - CAP_PLATE, capm.y0 - CAP_PLATE, capm.x1 + CAP_STRIP, capm.y1 + CAP_PLATE)
        # no wire on metal5 couples onto the top plate
        self.draw.paint("obsm5", plate)
        return capm, plate.grow(float(entry.get("margin", 0.0)))

    # INSTANCES
    def instances(self):
        for entry in self.data.get("instance", []):
            name, cell = entry.get("name"), entry.get("cell")
            if cell not in self.subcells:
                self.fail(f"instance {name}: no built cell {cell}")
            subcell = self.subcells[cell]
            orientation = entry.get("orientation", "N")
            if orientation not in ORIENTATIONS:
                self.fail(f"instance {name}: orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
            x, y = self.instance_corner(entry, subcell)
            self.uses[name] = (subcell, orientation, x, y)
            origin = transform(Rect(0, 0, 0, 0), subcell, orientation, x, y)
            self.draw.use(name, cell, origin.x0, origin.y0, MAGIC_ORIENTATIONS[orientation])
            if name not in self.schematic.instances:
                self.fail(f"instance {name} is not in the schematic")
            kind, ports = self.schematic.instances[name]
            if kind != cell:
                self.fail(f"instance {name} is a {cell} in the floorplan and a {kind} in the schematic")
            pins = {net: [(layer, transform(rect, subcell, orientation, x, y)) for layer, rect in shapes]
                    for net, shapes in subcell.pins.items()}
            self.instance_pins[name] = pins
            for port, shapes in pins.items():
                for layer, rect in shapes:
                    self.draw.metal(layer, rect, ports.get(port, f"{name}/{port}"))
        missing = [name for name in self.schematic.instances if name not in self.uses]
        if missing:
            self.fail(f"instance {', '.join(missing)} of the schematic has no place in the floorplan")

    def instance_subcell(self, entry):
        if entry.get("cell") not in self.subcells:
            self.fail(f"instance {entry.get('name')}: no built cell {entry.get('cell')}")
        return self.subcells[entry["cell"]]

    def instance_x(self, entry, asked=()):
        """An instance's left edge: given, or right of another instance by a gap."""
        other = entry.get("right_of")
        if not other:
            return snap(float(entry.get("x", 0.0)))
        if other not in self.instance_data or other in asked:
            self.fail(f"instance {entry.get('name')} is right of {other}, which is no instance placed apart from it")
        before = self.instance_data[other]
        return snap(self.instance_x(before, (*asked, entry.get("name"))) + self.instance_subcell(before).width
                    + float(entry.get("gap", 0.0)))

    def instance_corner(self, entry, subcell):
        """An instance's lower left corner; its bottom is given, or lies a rise above a well."""
        if entry.get("above"):
            y = self.well(entry["above"], f"instance {entry.get('name')}").box.y1 + float(entry.get("rise", 0.0))
        else:
            y = float(entry.get("y", 0.0))
        return self.instance_x(entry), snap(y)

    def axis(self):
        """The line halfway between the two instances that the floorplan names as its axis."""
        names = self.data.get("axis", [])
        if len(names) != 2 or not all(name in self.instance_data for name in names):
            self.fail(f"the axis {names!r} does not name two instances")
        spans = sorted((self.instance_x(self.instance_data[name]),
                        self.instance_x(self.instance_data[name]) + self.instance_subcell(self.instance_data[name]).width)
                       for name in names)
        return snap((spans[0][1] + spans[1][0]) / 2)

    def drops(self):
        """Each routed pin of an instance: out of the instance on its own layer to x, then on metal3 to its net's
        track, which reaches x."""
        for entry in self.data.get("drop", []):
            name, pin = entry.get("instance"), entry.get("pin")
            if name not in self.uses or pin not in self.instance_pins[name]:
                self.fail(f"drop from {name}.{pin}: no such instance pin")
            net = self.schematic.instances[name][1].get(pin)
            channel = self.channel(entry.get("channel"), f"the drop from {name}.{pin}")
            if net not in channel.tracks:
                self.fail(f"the drop from {name}.{pin} is on net {net}, which has no track in channel {channel.name}")
            offset = float(entry.get("offset", 0.0))
            box = self.placed(name)[1]
            layer, rect = self.instance_pins[name][pin][0]
            if offset <= 0:
                self.fail(f"the drop from {name}.{pin} at {offset:g} um does not lead away from the pin's edge")
            if abs(rect.x1 - box.x1) < 1e-6:
                start, x = rect.x1, snap(rect.x1 + offset)
            elif abs(rect.x0 - box.x0) < 1e-6:
                start, x = rect.x0, snap(rect.x0 - offset)
            else:
                self.fail(f"the drop from {name}.{pin}: the pin is on neither side edge of the instance")
            y, track = snap(rect.cy), channel.tracks[net]
            half = (rect.y1 - rect.y0) / 2
            self.draw.paint(layer, Rect(min(start, x), y - half, max(start, x), y + half), net)
            if layer == "metal1":
                self.draw.via1(x, y, net, metal1="x")
            self.draw.via2(x, y, net)
            self.draw.paint("metal3", Rect(x - 0.15, min(y, track), x + 0.15, max(y, track)), net)
            self.draw.via2(x, track, net)
            self.reach.setdefault((channel.name, net), []).append(x)
            channel.drops[net] = channel.drops.get(net, 0.0) + abs(x - start) + abs(y - track)
            channel.drop_x.setdefault(net, []).append(x)
            column = Rect(x - 0.19, min(y, track) - 0.165, x + 0.19, max(y, track) + 0.165)  # with the via landings
            for other in self.uses:
                if column.overlaps(self.placed(other)[1]):
                    self.fail(f"the drop from {name}.{pin} crosses instance {other}")
            self.columns.append(column)

    def check_lengths(self):
        """Nets that the floorplan asks to be routed alike, from each drop along the track to the terminals' risers
        and up or down them, equal within its tolerance."""
        for entry in self.data.get("equal", []):
            nets, tolerance = entry.get("nets", []), float(entry.get("tolerance", 0.0))
            lengths = {}
            for net in nets:
                channel = next((c for c in self.channels.values() if net in c.drops), None)
                if channel is None:
                    self.fail(f"net {net} of an equal-length group has no drop")
                xs = channel.drop_x[net]
                lengths[net] = channel.drops[net] + sum(min(abs(x - drop) for drop in xs) + rise
                                                        for x, rise in channel.risers.get(net, []))
            if max(lengths.values()) - min(lengths.values()) > tolerance + 1e-9:
                self.fail("routes that must be equal differ: " + ", ".join(f"{net} {length:.3f} um"
                                                                            for net, length in lengths.items()))
            self.lengths.update(lengths)

    def placed(self, name):
        """An instance's halo shapes and outline, in this cell."""
        subcell, orientation, x, y = self.uses[name]
        layers = {layer: [transform(rect, subcell, orientation, x, y) for rect in rects]
                  for layer, rects in subcell.layers.items()}
        return layers, Rect(x, y, x + subcell.width, y + subcell.height)

    def check_halos(self):
        """No instance lies within the halo of another, nor within that of this cell's own wells."""
        own = {"dnwell": [], "nwell": []}
        for well in self.wells.values():
            own["dnwell"] += well.classes.get("dnwell", [])
            own["nwell"] += well.classes.get("nwell", []) + well.classes.get("nwell5", [])
        names = list(self.uses)
        for index, name in enumerate(names):
            layers, box = self.placed(name)
            for other in names[index + 1:]:
                other_layers, other_box = self.placed(other)
                if box.overlaps(other_box):
                    self.fail(f"instance {name} overlaps instance {other}")
                self.keep_halo(name, layers, f"instance {other}", other_layers)
            self.keep_halo(name, layers, "the wells of this cell", own)

    def keep_halo(self, name, layers, other, other_layers):
        for layer, spacing in HALO_SPACING.items():
            for one in layers.get(layer, []):
                for two in other_layers.get(layer, []):
                    gap = one.gap(two)
                    if gap + 1e-6 < spacing:
                        self.fail(f"instance {name} lies within the halo of {other}: its {layer} is {snap(gap):g} um "
                                  f"from theirs, where {spacing:g} um is needed")

    # WELL SPACING
    def check_wells(self):
        wells = list(self.wells.values())
        for index, one in enumerate(wells):
            for other in wells[index + 1:]:
                joined = one.data.get("joins") == other.name or other.data.get("joins") == one.name
                for a, b in ((one, other), (other, one)):
                    for (first, second), spacing in WELL_SPACING.items():
                        if joined and {first, second} <= {"dnwell", "nwell"}:
                            continue
                        for ra in a.classes.get(first, []):
                            for rb in b.classes.get(second, []):
                                gap = ra.gap(rb)
                                if gap + 1e-6 < spacing:
                                    self.fail(f"well {a.name}'s {first} is {snap(gap):g} um from well {b.name}'s "
                                              f"{second}, where {spacing:g} um is needed")

    # PINS
    def pins(self, outline):
        found = {}
        for entry in self.data.get("pin", []):
            net, edge, on = entry.get("net"), entry.get("edge"), entry.get("on")
            if edge not in SIDES:
                self.fail(f"pin {net}: edge {edge!r} is neither left nor right")
            x = outline.x0 if edge == "left" else outline.x1
            if on in self.channels:
                channel = self.channels[on]
                if net not in channel.tracks:
                    self.fail(f"pin {net} has no track in channel {on}")
                y, half, layer = channel.tracks[net], M2_WIDTH / 2, "metal2"
                self.reach.setdefault((on, net), []).append(x)
            elif on in self.wells and self.wells[on].rail is not None and self.wells[on].net == net:
                rail = self.wells[on].rail
                y, half, layer = rail.cy, (rail.y1 - rail.y0) / 2, "metal1"
                self.draw.paint("metal1", Rect(min(x, rail.x0), rail.y0, max(x, rail.x1), rail.y1), net)
            else:
                self.fail(f"pin {net} is on {on!r}, which is neither a channel nor a well whose tap is on {net}")
            length = 0.4
            rect = Rect(x, y - half, x + length, y + half) if edge == "left" else Rect(x - length, y - half, x, y + half)
            self.draw.label(net, layer, rect, entry.get("use", "signal"), entry.get("direction", "inout"))
            found[net] = (layer, rect)
        return found

    def realise(self):
        self.check_devices()
        for name in self.well_data:
            self.well(name, "the floorplan")
        for name in self.channel_data:
            self.channel(name, "the floorplan")
        self.check_wells()
        for well in self.wells.values():
            self.route(well)
        cap = self.capacitor()
        self.instances()
        self.check_halos()
        self.drops()
        self.check_lengths()
        shapes = [well.box for well in self.wells.values()]
        shapes += [Rect(min(xs), channel.tracks[net] - 0.2, max(xs), channel.tracks[net] + 0.2)
                   for channel in self.channels.values() for net, xs in channel.vias.items()]
        shapes += [self.placed(name)[1] for name in self.uses] + self.columns
        if cap:
            shapes.append(cap[1])
        outline = Rect.cover(shapes)
        if abs(outline.x0) > 1e-6 or abs(outline.y0) > 1e-6:
            self.fail(f"the drawing starts at ({outline.x0:g}, {outline.y0:g}), not on the origin")
        self.outline = outline
        pins = self.pins(outline)
        self.tracks()
        self.draw.bridge()
        problems = self.draw.shorts()
        if problems:
            self.fail("wires too close: " + "; ".join(problems[:6]))
        return Plan(self.draw, snap(outline.x1), snap(outline.y1), pins, self.instance_pins, self.lengths, cap[0] if cap else None)


def realise(floorplan, schematic, table, subcells=None):
    """Every shape of the cell that the floorplan describes, in um, its lower left corner on the origin."""
    return Placer(floorplan, schematic, table, subcells).realise()
