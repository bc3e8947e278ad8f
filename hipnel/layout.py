import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT, design, spice

CELL = "hipnel_bootsw"
GRID = 0.005  # Magic internal unit with the kit's magicrc
# The kit's generators centre each device on its origin, so a side that is an odd number of grid units leaves one
# edge off the grid, and the generator rounds it where the plan does not expect it.
SIZE_GRID = 2 * GRID


class LayoutError(design.DesignError):
    pass


def snap(value):
    """Nearest grid point, halves away from zero as Magic rounds them."""
    steps = math.floor(abs(value) / GRID + 0.5 + 1e-9)
    return round(math.copysign(steps * GRID, value), 3)


def um(value):
    return f"{snap(value):.3f}"


@dataclasses.dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"inverted rectangle {self}")

    @classmethod
    def around(cls, x, y, half_width, half_height):
        return cls(x - half_width, y - half_height, x + half_width, y + half_height)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


# KIT RULES (um)
NWELL_OUTSIDE_DNW = 0.4  # nwell.5a: ring from 0.4 outside to 1.03 inside the deep n-well edge
NWELL_INSIDE_DNW = 1.03
RING = NWELL_OUTSIDE_DNW + NWELL_INSIDE_DNW
DNW_TO_NWELL = 4.5  # nwell.7
TAP = 0.17  # tap strip, one licon wide
PTAP_TO_NWELL = 0.13
NDIFF_TO_NWELL = 0.34
MV_DIFF_TO_LV_NWELL = 0.885  # HVI grows 0.185 past the diffusion, hvi.5 wants 0.7 more
MV_TO_LV_DIFF = 0.37
DIFF_TO_TAP = 0.27
POLY_CONTACT_TO_PTAP = 0.235  # licon.9 with psdm.5a
PFET_NWELL_ENCLOSURE = 0.18
GATE_TO_DIFF_CONTACT = 0.145
CONTACT = 0.17
M1_WIDTH = 0.14
M2_WIDTH = 0.14
CAP_SHIFT = 0.73  # the generator centres the plate and its contact strip together
CAP_STRIP = 1.66  # bottom plate beyond the MIM on the contact side
MIM_TO_METAL3 = 1.4  # capm.11 in Magic (1.34) and met3 to bottom plate (capm.2b, 1.2)


@dataclasses.dataclass
class Mos:
    """One transistor placed by the kit generator, origin at its channel centre."""

    device: design.Device
    x: float = 0.0
    y: float = 0.0
    top: bool = True  # poly contact above the channel
    bottom: bool = True
    guard: bool = False
    polycov: int = 100

    def __post_init__(self):
        if self.device.nf != 1:
            raise LayoutError(f"{self.device.name}: nf={self.device.nf}, only single fingers are drawn")

    @property
    def w(self):
        return self.device.w

    @property
    def l(self):
        return self.device.l

    @property
    def pmos(self):
        return self.device.model.startswith("pfet")

    @property
    def thick(self):
        return "g5v0d10v5" in self.device.model

    @property
    def gate_to_poly_contact(self):
        return 0.32 if self.pmos else 0.275

    @property
    def contact_x(self):
        return self.l / 2 + GATE_TO_DIFF_CONTACT

    @property
    def diff_half_length(self):
        return self.contact_x + CONTACT / 2 + 0.06

    @property
    def gate_y(self):
        return self.w / 2 + self.gate_to_poly_contact

    def drain(self):
        """The metal1 strip on the drain (left) contact."""
        return Rect.around(self.x - self.contact_x, self.y, 0.115, self.w / 2)

    def source(self):
        return Rect.around(self.x + self.contact_x, self.y, 0.115, self.w / 2)

    def gate(self, side):
        if not (self.top if side > 0 else self.bottom):
            raise LayoutError(f"{self.device.name} has no poly contact on that side")
        half = max((self.l - 0.16) * self.polycov / 100, CONTACT) / 2 + 0.06
        return Rect.around(self.x, self.y + side * self.gate_y, half, 0.115)

    def reach(self, side):
        """Outermost poly edge above (side 1) or below (-1) the channel centre."""
        has_contact = self.top if side > 0 else self.bottom
        return self.gate_y + CONTACT / 2 + 0.08 if has_contact else self.w / 2 + 0.13

    @property
    def origin_y(self):
        # The generator centres the device's bounding box on the cell origin, so a device with one
        # poly contact has its channel off the origin.
        return self.y + snap((self.reach(1) - self.reach(-1)) / 2)

    def guard_ring(self):
        """Half sizes of the generator's guard ring (to its contacts) and of the n-well around it."""
        tap_space, gate_space, ring_half = (0.38, 0.38, 0.145) if self.thick else (0.28, 0.20, 0.085)
        x = self.diff_half_length + tap_space + 0.06 + CONTACT / 2
        y = self.reach(1) + gate_space + 0.06 + CONTACT / 2
        well = max(ring_half + (0.33 if self.thick else 0.0), CONTACT / 2 + 0.06 + 0.18)
        return x, y, x + well, y + well

    def parameters(self):
        return {"w": snap(self.w), "l": snap(self.l), "nf": 1, "m": 1, "guard": int(self.guard),
                "topc": int(self.top), "botc": int(self.bottom), "polycov": self.polycov,
                "viagate": self.polycov}


class Drawing:
    def __init__(self):
        self.instances = []
        self.paints = []
        self.labels = []

    def place(self, name, kit_name, x, y, parameters, layers, expected):
        """A device from the kit's generator; `expected` is where the plan wants its `layers` to land."""
        self.instances.append({"name": name, "cell": kit_name, "x": um(x), "y": um(y),
                               "parameters": " ".join(f"{key} {value}" for key, value in parameters.items()),
                               "layers": layers, "expected": expected})

    def paint(self, layer, rect):
        self.paints.append({"layer": layer, "box": " ".join(um(value) + "um" for value in
                                                           (rect.x0, rect.y0, rect.x1, rect.y1))})

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight wire between two points, squared off at both ends."""
        half = width / 2
        if x0 == x1:
            self.paint(layer, Rect(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half))
        elif y0 == y1:
            self.paint(layer, Rect(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half))
        else:
            raise LayoutError(f"wire on {layer} from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def mcon(self, x, y, along="y"):
        cut = Rect.around(x, y, CONTACT / 2, CONTACT / 2)
        self.paint("locali", cut)
        self.paint("metal1", cut.grow(0.03, 0.06) if along == "y" else cut.grow(0.06, 0.03))
        self.paint("mcon", cut)

    def via1(self, x, y, metal1="y", metal2="x"):
        cut = Rect.around(x, y, 0.13, 0.13)
        self.paint("metal1", cut.grow(0, 0.05) if metal1 == "y" else cut.grow(0.05, 0))
        self.paint("metal2", cut.grow(0, 0.05) if metal2 == "y" else cut.grow(0.05, 0))
        self.paint("via1", cut)

    def via2(self, x, y):
        cut = Rect.around(x, y, 0.14, 0.14)
        self.paint("metal2", cut.grow(0.05, 0))
        self.paint("metal3", cut.grow(0.05, 0.025))
        self.paint("via2", cut)

    def via3(self, x, y):
        cut = Rect.around(x, y, 0.16, 0.16)
        self.paint("metal3", cut.grow(0.05, 0))
        self.paint("metal4", cut.grow(0.005))
        self.paint("via3", cut)

    def tap_ring(self, outer, diffusion, contact):
        """A closed tap ring one contact wide, with li over it all round."""
        inner = outer.grow(-TAP)
        sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
                 Rect(outer.x0, outer.y0, inner.x0, outer.y1), Rect(inner.x1, outer.y0, outer.x1, outer.y1)]
        for side in sides:
            self.paint(diffusion, side)
            self.paint("locali", side)
        # Contacts stop short of the corners, as the kit's guard rings do.
        stop = TAP + 0.3
        self.paint(contact, Rect(outer.x0 + stop, outer.y0, outer.x1 - stop, inner.y0))
        self.paint(contact, Rect(outer.x0 + stop, inner.y1, outer.x1 - stop, outer.y1))
        self.paint(contact, Rect(outer.x0, outer.y0 + stop, inner.x0, outer.y1 - stop))
        self.paint(contact, Rect(inner.x1, outer.y0 + stop, outer.x1, outer.y1 - stop))

    def label(self, name, layer, rect, use, direction):
        self.labels.append({"name": name, "layer": layer, "use": use, "direction": direction,
                            "box": " ".join(um(value) + "um" for value in (rect.x0, rect.y0, rect.x1, rect.y1))})


NAMES = ("inv1p", "inv1n", "inv2p", "inv2n", "inv3p", "inv3n", "mp1", "mp2", "mn1", "mn2", "cboost")
NFETS = ("nfet_01v8", "nfet_g5v0d10v5")
PFETS = ("pfet_01v8", "pfet_g5v0d10v5")


def check_table(devices, island):
    missing = [name for name in NAMES if name not in devices]
    if missing:
        raise LayoutError(f"device table lacks {', '.join(missing)}")
    extra = [name for name in devices if name not in NAMES]
    if extra:
        raise LayoutError(f"no place in the layout for {', '.join(extra)}")
    for device in devices.values():
        for field in ("w", "l"):
            value = getattr(device, field)
            if not 0 < value < 100:
                raise LayoutError(f"{device.name}.{field} = {value} um is not a size the layout can draw")
            if abs(value / SIZE_GRID - round(value / SIZE_GRID)) > 1e-6:
                raise LayoutError(f"{device.name}.{field} = {value} um is off the {SIZE_GRID} um grid on which the "
                                  f"kit's generators centre a device")
        if device.name == "cboost":
            allowed = ("cap_mim_m3_1",)
        elif device.name in ("inv1p", "inv2p", "inv3p", "mp1"):
            allowed = ("pfet_01v8",)  # they share the low-voltage n-well of the island's ring
        elif device.name == "mp2":
            allowed = PFETS
        else:
            allowed = NFETS
        if device.model not in allowed:
            raise LayoutError(f"{device.name} is a {device.model}; this floorplan draws it as "
                              f"{' or '.join(allowed)}")
    for value in island:
        if not 0 < value < 100:
            raise LayoutError(f"island size {value} um is not a size the layout can draw")


def minimum_island(devices):
    """The smallest p-well (um) that holds MN1 and MN2 side by side inside the p-tap ring."""
    mn1, mn2 = Mos(devices["mn1"]), Mos(devices["mn2"])
    across = (MV_DIFF_TO_LV_NWELL + 2 * mn1.diff_half_length + MV_TO_LV_DIFF + 2 * mn2.diff_half_length
              + DIFF_TO_TAP + TAP + PTAP_TO_NWELL)
    up = 2 * (PTAP_TO_NWELL + TAP + POLY_CONTACT_TO_PTAP + max(mn1.gate_y, mn2.gate_y) + CONTACT / 2)
    return snap(across), snap(up)


@dataclasses.dataclass
class Plan:
    drawing: Drawing
    width: float
    height: float
    pwell: Rect
    capm: Rect
    mos: dict


def plan(devices, island):
    """Every shape of the cell, in um, with the cell's lower left corner at the origin.

    The island sits bottom left with the PMOS row above it in the n-well of its ring, the inverter NMOS
    row bottom right on the substrate, MP2 top right in its own n-well, and Cboost over everything.
    Metal2 runs horizontally and metal1 vertically between the rows.
    """
    check_table(devices, island)
    pwell_w, pwell_h = (snap(value) for value in island)
    draw = Drawing()
    mos = {name: Mos(device) for name, device in devices.items() if name != "cboost"}
    mn1, mn2, mp1, mp2 = mos["mn1"], mos["mn2"], mos["mp1"], mos["mp2"]
    inv1p, inv2p, inv3p = row_p = [mos["inv1p"], mos["inv2p"], mos["inv3p"]]
    inv1n, inv2n, inv3n = row_n = [mos["inv1n"], mos["inv2n"], mos["inv3n"]]
    cap = devices["cboost"]
    pitch = 0.5  # metal2 tracks
    via_half = 0.18  # via1 landing, long side

    def clear(what, gap, minimum=0.14):
        if gap + 1e-9 < minimum:
            raise LayoutError(f"{what}: {snap(gap)} um where {minimum} um is needed; "
                              f"these sizes do not fit the floorplan")

    # ISLAND SIZE AND DEVICES ACROSS IT
    mn1.top = False
    mn2.bottom = False
    island_w = pwell_w + 2 * RING
    island_h = pwell_h + 2 * RING
    needed_w, needed_h = minimum_island(devices)
    if pwell_w + 1e-9 < needed_w or pwell_h + 1e-9 < needed_h:
        raise LayoutError(f"island p-well {pwell_w} x {pwell_h} um is too small for MN1, MN2 and the "
                          f"p-tap ring, which need {needed_w} x {needed_h} um")
    spare = (pwell_w - needed_w) / 2
    mn1.x = snap(RING + MV_DIFF_TO_LV_NWELL + mn1.diff_half_length + spare)
    mn2.x = snap(mn1.x + mn1.diff_half_length + MV_TO_LV_DIFF + mn2.diff_half_length)

    # PMOS ROW ACROSS, LEFT TO RIGHT
    row = [mp1] + row_p
    for device in row:
        device.bottom = False
    for device in row_p:
        device.polycov = 50
    x_in = 0.2  # IN climbs the left edge on metal1
    mp1.x = snap(x_in + via_half + 0.14 + 0.115 + mp1.contact_x)
    for left, right in zip(row, row[1:]):
        right.x = snap(left.x + left.diff_half_length + 0.3 + right.diff_half_length)
    nwell_x1 = max(island_w, row[-1].x + row[-1].diff_half_length + PFET_NWELL_ENCLOSURE)
    x_column = snap(row[-1].source().x1 + 0.14 + 0.13)
    column = {net: snap(x_column + index * 0.45) for index, net in enumerate(("in", "d1", "d2", "n2"))}

    # NMOS ROW ON THE SUBSTRATE, BOTTOM RIGHT, AND ITS TRACKS
    y_vss = 0.3
    y_ndiff = 0.8
    x_next = max(column["n2"] + 0.07 + 0.35, nwell_x1 + NDIFF_TO_NWELL)
    for device in row_n:
        device.bottom = False
        device.polycov = 50 if device.l >= 0.5 else 100
        device.x = snap(x_next + device.diff_half_length)
        device.y = snap(y_ndiff + device.w / 2)
        x_next = device.x + device.diff_half_length + 0.4
    y_low = snap(max(device.gate(1).y1 for device in row_n) + 0.14 + via_half)
    low = {"in": y_low, "d1": y_low + pitch, "d2": y_low + 2 * pitch}
    y_n2 = y_ndiff

    # ISLAND HEIGHT: BOOT LEAVES IT ON METAL2 ABOVE THE LOWER TRACKS AND BELOW THE VDD RAIL
    rail_below_top = (RING - TAP) / 2 + TAP / 2 + 0.145 + 0.14 + via_half
    base = snap(max(0.0, low["d2"] + pitch - (island_h - rail_below_top)))
    outline = Rect(0, base, island_w, base + island_h)
    pwell = Rect(RING, base + RING, RING + pwell_w, base + RING + pwell_h)
    ptap = pwell.grow(-PTAP_TO_NWELL)
    ntap = outline.grow(-(RING - TAP) / 2)
    mn1.y = mn2.y = snap(pwell.cy)
    y_vdd = snap(ntap.y1 - TAP / 2)
    y_bar = snap(max(mn2.gate(1).cy, mn1.source().y1 + 0.14 + 0.115))  # BOOT across MN1
    y_boot = snap(max(low["d2"] + pitch, y_bar))
    clear("BOOT via to the VDD rail", (y_vdd - 0.145) - (y_boot + via_half))
    for side in (Rect(0, outline.y0, island_w, outline.y0 + RING), Rect(0, outline.y1 - RING, island_w, outline.y1),
                 Rect(0, outline.y0, RING, outline.y1), Rect(island_w - RING, outline.y0, island_w, outline.y1)):
        draw.paint("nwell", side)
    draw.paint("dnwell", outline.grow(-NWELL_OUTSIDE_DNW))
    draw.paint("pwell", pwell)
    draw.tap_ring(ntap, "nsubdiff", "nsubdiffcont")
    draw.tap_ring(ptap, "psubdiff", "psubdiffcont")

    # PMOS ROW HEIGHT, N-WELL AND UPPER TRACKS
    y_pdiff = outline.y1 - NWELL_OUTSIDE_DNW + 0.05
    for device in row:
        device.y = snap(y_pdiff + device.w / 2)
    nwell_y1 = max(device.y + device.w / 2 for device in row) + PFET_NWELL_ENCLOSURE
    draw.paint("nwell", Rect(0, outline.y1 - RING, nwell_x1, nwell_y1))
    y_up = snap(max(device.gate(1).y1 for device in row_p) + 0.14 + via_half)
    track = {"in": y_up, "d1": y_up + pitch, "d2": y_up + 2 * pitch, "n2": y_up + 3 * pitch}
    y_x = snap(y_pdiff + via_half + 0.02)  # X crosses the PMOS row on metal2, over its metal1

    # MP2 IN ITS OWN N-WELL, TOP RIGHT, CLEAR OF THE DEEP N-WELL
    mp2.guard = True
    guard_x, guard_y, mp2_well_x, mp2_well_y = mp2.guard_ring()
    mp2.x = snap(max(outline.x1 - NWELL_OUTSIDE_DNW + DNW_TO_NWELL, nwell_x1 + 2.0) + mp2_well_x)
    nmos_top = max(device.y + device.reach(1) for device in row_n)
    height = snap(max(nmos_top + 0.5 + 2 * mp2_well_y, y_boot + 0.3 + 2 * mp2_well_y, cap.l + 0.4, nwell_y1,
                      track["n2"] + 0.5))
    mp2.y = snap(height - mp2_well_y)

    # BOOST CAPACITOR, BOTTOM PLATE ON THE LOWER RIGHT CORNER
    x_stack = 0.75  # N1 climbs to metal4 left of the capacitor
    width = max(mp2.x + mp2_well_x, row_n[-1].source().x1 + 0.6)
    capm_x0 = snap(max(width - CAP_STRIP - cap.w, x_stack + 0.25 + MIM_TO_METAL3))
    width = snap(max(width, capm_x0 + cap.w + CAP_STRIP))
    capm = Rect(capm_x0, 0.2, capm_x0 + cap.w, 0.2 + cap.l)
    draw.place("xcboost", cap.kit_name, capm_x0 + cap.w / 2 + CAP_SHIFT, capm.cy,
               {"w": snap(cap.w), "l": snap(cap.l)}, ("mimcap", "mimcapcontact"), capm)
    x_n2_via = snap(capm.x1 + 0.1 + 0.14 + 0.3)
    clear("N2 via inside the bottom plate", (capm.y1 + 0.2) - (y_n2 + 0.1 + 0.165), 0.0)

    for name, device in mos.items():
        channel = ("mv" if device.thick else "") + ("pmos" if device.pmos else "nmos")
        draw.place(f"x{name}", device.device.kit_name, device.x, device.origin_y, device.parameters(),
                   (channel,), Rect.around(device.x, device.y, device.l / 2, device.w / 2))

    # VDD: RAIL ON THE RING, PMOS SOURCES, LINK TO MP2'S GUARD RING
    x_rail0 = snap(mp1.source().x0 - 0.1)
    x_rail1 = snap(row[-1].source().x1)
    draw.paint("metal1", Rect(x_rail0, y_vdd - 0.145, x_rail1, y_vdd + 0.145))
    draw.paint("mcon", Rect(x_rail0 + 0.06, y_vdd - CONTACT / 2, x_rail1 - 0.06, y_vdd + CONTACT / 2))
    for device in row:
        pad = device.source()
        draw.paint("metal1", Rect(pad.x0, y_vdd, pad.x1, pad.y1))
    x_link = snap(x_rail1 - 0.13)
    draw.via1(x_link, y_vdd)
    corner_x, corner_y = snap(mp2.x - guard_x), snap(mp2.y - guard_y)  # lower left of the guard ring
    draw.wire("metal2", x_link, y_vdd, corner_x, y_vdd, M2_WIDTH)
    draw.via1(corner_x, y_vdd, metal2="x")
    draw.wire("metal1", corner_x, y_vdd, corner_x, corner_y, 0.26)
    draw.mcon(corner_x, corner_y)
    draw.label("vdd", "metal1", Rect(x_rail0, y_vdd - 0.145, x_rail0 + 0.6, y_vdd + 0.145), "power", "inout")

    # VSS: SUBSTRATE TAP STRIP AND RAIL ALONG THE BOTTOM
    x_vss0 = snap(mn2.source().x0)
    x_vss1 = snap(width - 0.17)
    strip = Rect(island_w + PTAP_TO_NWELL, y_vss - TAP / 2, x_vss1, y_vss + TAP / 2)
    draw.paint("psubdiff", strip)
    draw.paint("locali", strip)
    draw.paint("psubdiffcont", strip.grow(-0.3, 0))
    draw.paint("metal1", Rect(x_vss0, y_vss - 0.145, x_vss1, y_vss + 0.145))
    draw.paint("mcon", Rect(strip.x0 + 0.36, y_vss - CONTACT / 2, strip.x1 - 0.36, y_vss + CONTACT / 2))
    for device in [mn2] + row_n:
        pad = device.source()
        draw.paint("metal1", Rect(pad.x0, y_vss, pad.x1, pad.y1))
    gate = mp2.gate(1)  # unused, and under the metal1 minimum area on a short channel
    draw.paint("metal1", Rect.around(gate.cx, gate.cy, max(gate.cx - gate.x0, 0.2), 0.115))
    x_mp2_gate = snap(width - 0.24)
    gate = mp2.gate(-1)
    draw.paint("metal1", Rect(gate.x0, gate.y0, x_mp2_gate + M1_WIDTH / 2, gate.y1))
    draw.wire("metal1", x_mp2_gate, gate.cy, x_mp2_gate, y_vss, M1_WIDTH)
    draw.label("vss", "metal1", Rect(x_vss1 - 0.6, y_vss - 0.145, x_vss1, y_vss + 0.145), "ground", "inout")

    # N1: MN1 SOURCE, MN2 DRAIN, P-TAP RING, CAPACITOR TOP PLATE
    source, drain = mn1.source(), mn2.drain()
    gap = Rect(source.x1, ptap.y0, drain.x0, min(source.y1, drain.y1))
    clear("N1 strap between MN1 and MN2", gap.x1 - gap.x0, M1_WIDTH)
    clear("N1 strap to MN1's gate contact", gap.x0 - mn1.gate(-1).x1)
    draw.paint("metal1", gap)
    draw.mcon(gap.cx, ptap.y0 + TAP / 2, along="x")
    draw.via1(gap.cx, mn1.y)
    draw.wire("metal2", x_stack, mn1.y, gap.cx, mn1.y, M2_WIDTH)
    draw.via2(x_stack, mn1.y)
    draw.via3(x_stack, mn1.y)
    draw.paint("metal3", Rect.around(x_stack, mn1.y, 0.25, 0.25))
    draw.wire("metal4", x_stack, mn1.y, capm.x0 + 1.0, mn1.y, 0.6)

    # BOOT: MN1 DRAIN, MN2 GATE, MP2 DRAIN
    drain, gate = mn1.drain(), mn2.gate(1)
    draw.paint("metal1", Rect(drain.x0, drain.y0, drain.x1, y_bar + 0.115))
    draw.paint("metal1", Rect(drain.x0, y_bar - 0.115, gate.x1, y_bar + 0.115))
    draw.paint("metal1", Rect(gate.cx - 0.13, gate.y0, gate.cx + 0.13, y_boot))
    draw.via1(mn2.x, y_boot)
    x_boot = snap(mp2.x - mp2_well_x - 0.3)
    draw.wire("metal2", mn2.x, y_boot, x_boot, y_boot, M2_WIDTH)
    draw.via1(x_boot, y_boot)
    draw.wire("metal1", x_boot, y_boot, x_boot, mp2.y, M1_WIDTH)
    pad = mp2.drain()
    draw.paint("metal1", Rect(x_boot - M1_WIDTH / 2, mp2.y - M1_WIDTH / 2, pad.x1, mp2.y + M1_WIDTH / 2))
    draw.label("boot", "metal1", Rect(x_boot - M1_WIDTH / 2, y_boot + 0.3, x_boot + M1_WIDTH / 2, y_boot + 0.9),
               "signal", "output")

    # X: MP1 DRAIN TO MP2 SOURCE
    draw.via1(mp1.drain().cx, y_x)
    pad = mp2.source()
    y_mp2_source = snap(pad.y0 + via_half)
    clear("X via on MP2 above BOOT", y_mp2_source - via_half - (y_boot + via_half), 0.3)
    draw.via1(pad.cx, y_mp2_source)
    draw.wire("metal2", pad.cx, y_mp2_source, pad.cx, y_x, M2_WIDTH)
    draw.wire("metal2", mp1.drain().cx, y_x, pad.cx, y_x, M2_WIDTH)

    # IN: LEFT EDGE TO MN1'S AND MP1'S GATES AND THE UPPER TRACK
    for gate in (mn1.gate(-1), mp1.gate(1)):
        draw.paint("metal1", Rect(x_in - M1_WIDTH / 2, gate.y0, gate.x1, gate.y1))
    draw.wire("metal1", x_in, mn1.gate(-1).cy, x_in, mp1.gate(1).cy, M1_WIDTH)
    draw.via1(x_in, track["in"])
    draw.label("in", "metal1", Rect(x_in - M1_WIDTH / 2, mn1.y - 0.3, x_in + M1_WIDTH / 2, mn1.y + 0.3),
               "signal", "input")

    def riser(x, pad, y):
        """Metal1 from a contact up to a metal2 track, and the via onto the track."""
        draw.paint("metal1", Rect(x - M1_WIDTH / 2, pad.y0, x + M1_WIDTH / 2, y))
        draw.via1(x, y)
        return x

    def outer(device, left):
        """A drain riser on the outer edge of its contact, or just outside it, to pass the poly contact;
        `left` is the nearest metal1 edge on that side."""
        x = snap(min(device.drain().x0 + M1_WIDTH / 2, device.gate(1).x0 - 0.14 - M1_WIDTH / 2))
        clear(f"{device.device.name} drain riser to the metal1 left of it", x - via_half - left)
        return x

    # CHAIN: PMOS RISERS TO THE UPPER TRACKS, ACROSS TO THE COLUMN
    starts = {"in": x_in,
              "d1": riser(outer(inv1p, mp1.source().x1), inv1p.drain(), track["d1"]),
              "d2": riser(outer(inv2p, inv1p.source().x1), inv2p.drain(), track["d2"]),
              "n2": riser(outer(inv3p, inv2p.source().x1), inv3p.drain(), track["n2"])}
    for device, net in zip(row_p, ("in", "d1", "d2")):
        riser(device.x, device.gate(1), track[net])
    for net, y in track.items():
        draw.wire("metal2", starts[net], y, column[net], y, M2_WIDTH)
        draw.via1(column[net], y)

    # CHAIN: DOWN THE COLUMN TO THE LOWER TRACKS AND THE NMOS ROW
    ends = {"in": inv1n.x, "d1": inv2n.x, "d2": inv3n.x}
    for net, y in low.items():
        draw.wire("metal1", column[net], y, column[net], track[net], M1_WIDTH)
        draw.via1(column[net], y)
        draw.wire("metal2", column[net], y, ends[net], y, M2_WIDTH)
    for device, net in zip(row_n, ("in", "d1", "d2")):
        riser(device.x, device.gate(1), low[net])
    riser(outer(inv1n, column["n2"] + M1_WIDTH / 2), inv1n.drain(), low["d1"])
    riser(outer(inv2n, inv1n.source().x1), inv2n.drain(), low["d2"])

    # N2: COLUMN, INV3N DRAIN, BOTTOM PLATE
    draw.wire("metal1", column["n2"], y_n2, column["n2"], track["n2"], M1_WIDTH)
    draw.via1(column["n2"], y_n2, metal2="x")
    pad = inv3n.drain()
    draw.via1(pad.cx, y_n2 + 0.05)
    draw.wire("metal2", column["n2"], y_n2, x_n2_via, y_n2, M2_WIDTH)
    draw.paint("metal2", Rect(pad.cx - via_half, y_n2 - 0.07, pad.cx + via_half, y_n2 + via_half))
    draw.via2(x_n2_via, y_n2 + 0.1)
    draw.paint("metal2", Rect(x_n2_via - 0.19, y_n2 - 0.07, x_n2_via + 0.19, y_n2 + 0.24))

    return Plan(draw, width, height, pwell, capm, mos)


# MAGIC RUN
# Notices that the kit's generators and a batch Magic always print
TOLERATED = (
    re.compile(r"^WARNING: RLIMIT_NOFILE is above"),
    re.compile(r"^Warning:  snap setting is also changing units"),
    re.compile(r"^and may be removed in the future\.  Use \"units\""),
    re.compile(r"^change units before setting snap to keep this message"),
    re.compile(r"^Box tool must be present$"),
)
FAILED = re.compile(r"error|couldn't|can't|cannot|must be|unrecognized|not found|no such|invalid|illegal",
                    re.IGNORECASE)


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    return path


def script(cell, layout, out, table):
    return spice.environment().get_template("magic/cell.tcl.j2").render(
        cell=cell, table=spice.shown(table),
        instances=layout.drawing.instances, paints=layout.drawing.paints, labels=layout.drawing.labels,
        mag=f"{{{out / 'mag'}}}", gds=f"{{{out / 'gds' / (cell + '.gds')}}}",
        lef=f"{{{out / 'lef' / (cell + '.lef')}}}")


def outputs(cell, out):
    return {"mag": out / "mag" / f"{cell}.mag", "gds": out / "gds" / f"{cell}.gds", "lef": out / "lef" / f"{cell}.lef"}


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
    """Rectangles by layer, in um, and subcell uses of a .mag file."""
    scale = 0.01  # a lambda, unless magscale halves it
    layers, uses = {}, {}
    layer = None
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
    return layers, uses, scale


def check_cells(layout, out, cell):
    """Each generated device must sit where the plan put it, since the routing assumes the plan's model of
    the kit's generators."""
    top = out / "mag" / f"{cell}.mag"
    _, uses, scale = read_mag(top)
    for instance in layout.drawing.instances:
        use = uses.get(instance["name"])
        if not use or "transform" not in use:
            raise LayoutError(f"{top}: no placed instance {instance['name']}")
        rects, _, _ = read_mag(out / "mag" / f"{use['cell']}.mag")
        found = [rect for layer in instance["layers"] for rect in rects.get(layer, [])]
        if not found:
            raise LayoutError(f"{use['cell']}.mag has no {' or '.join(instance['layers'])}")
        a, b, c, d, e, f = use["transform"]
        corners = [(a * x + b * y + c * scale, d * x + e * y + f * scale)
                   for rect in found for x, y in ((rect.x0, rect.y0), (rect.x1, rect.y1))]
        placed = Rect(min(x for x, _ in corners), min(y for _, y in corners),
                      max(x for x, _ in corners), max(y for _, y in corners))
        expected = instance["expected"]
        if max(abs(placed.x0 - expected.x0), abs(placed.y0 - expected.y0), abs(placed.x1 - expected.x1),
               abs(placed.y1 - expected.y1)) > GRID / 2:
            raise LayoutError(f"{instance['name']} landed at {placed}, the plan expects {expected}: "
                              f"the kit's generator no longer draws what hipnel.layout assumes")


def build(cell=CELL, table=design.TABLE, out=ROOT / "build"):
    out = Path(out).resolve()
    try:
        devices = design.devices(cell, table)
        island = design.island(cell, table)
    except design.DesignError as error:
        raise LayoutError(str(error)) from None
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"{table}: {cell}.island: {error!r}") from None
    layout = plan(devices, island)
    rc = magicrc()
    for folder in ("tcl", "mag", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    files = outputs(cell, out)
    for path in files.values():
        path.unlink(missing_ok=True)
    tcl = out / "tcl" / f"{cell}.tcl"
    tcl.write_text(script(cell, layout, out, table))
    run_magic(tcl, out, rc)
    missing = [str(path) for path in files.values() if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise LayoutError(f"magic left no {', '.join(missing)}")
    check_cells(layout, out, cell)
    return files


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        files = build(*argv[:1])
    except LayoutError as error:
        print(f"hipnel.layout: {error}", file=sys.stderr)
        return 1
    for path in files.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
