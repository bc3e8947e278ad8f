import dataclasses
import math

from . import design

GRID = 0.005  # Magic internal unit with the kit's magicrc
# The kit's generators centre each device on its origin, so a side that is an odd number of grid units leaves one
# edge off the grid, and the generator rounds it where the plan does not expect it.
SIZE_GRID = 2 * GRID

# CONTACTS AND WIRES (um)
CONTACT = 0.17
TAP = 0.17  # tap strip, one licon wide
M1_WIDTH = 0.14
M2_WIDTH = 0.14
SPACING = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3, "metal4": 0.3}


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

    @classmethod
    def cover(cls, rects):
        rects = list(rects)
        return cls(min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects),
                   max(r.y1 for r in rects))

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def gap(self, other):
        """Distance between the two rectangles' edges, 0 where they touch or overlap. Corners count by the larger of
        the two offsets, as Magic's spacing rules do."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return max(dx, dy)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def text(self):
        return f"({self.x0:.3f}, {self.y0:.3f})-({self.x1:.3f}, {self.y1:.3f})"


class Drawing:
    """Every shape of one cell. Metal carries its net, so that the placer can check its own wiring before Magic
    draws it; `solid` shapes stand for metal that a generator draws."""

    def __init__(self):
        self.instances = []
        self.cells = []
        self.paints = []
        self.labels = []
        self.solid = []

    def place(self, name, kit_name, x, y, parameters, layers, expected):
        """A device from the kit's generator; `expected` is where the plan wants its `layers` to land."""
        self.instances.append({"name": name, "cell": kit_name, "x": um(x), "y": um(y),
                               "parameters": " ".join(f"{key} {value}" for key, value in parameters.items()),
                               "layers": layers, "expected": expected})

    def use(self, name, cell, x, y, orientation):
        """A subcell of our own whose origin lands on (x, y), turned by Magic's `orientation` about it."""
        self.cells.append({"name": name, "cell": cell, "x": um(x), "y": um(y), "magic": orientation})

    def paint(self, layer, rect, net=None):
        self.paints.append({"layer": layer, "rect": rect, "net": net,
                            "box": " ".join(um(value) + "um" for value in (rect.x0, rect.y0, rect.x1, rect.y1))})

    def metal(self, layer, rect, net):
        """Metal that a generator or a subcell draws, held for the spacing check and never painted."""
        self.solid.append({"layer": layer, "rect": rect, "net": net})

    def wire(self, layer, x0, y0, x1, y1, width, net):
        """A straight wire between two points, squared off at both ends."""
        half = width / 2
        if x0 == x1:
            self.paint(layer, Rect(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half), net)
        elif y0 == y1:
            self.paint(layer, Rect(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half), net)
        else:
            raise LayoutError(f"wire of {net} on {layer} from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def mcon(self, x, y, net, along="y"):
        cut = Rect.around(x, y, CONTACT / 2, CONTACT / 2)
        self.paint("locali", cut)
        self.paint("metal1", cut.grow(0.03, 0.06) if along == "y" else cut.grow(0.06, 0.03), net)
        self.paint("mcon", cut)

    def via1(self, x, y, net, metal1="y", metal2="x"):
        cut = Rect.around(x, y, 0.13, 0.13)
        self.paint("metal1", cut.grow(0, 0.05) if metal1 == "y" else cut.grow(0.05, 0), net)
        self.paint("metal2", cut.grow(0, 0.05) if metal2 == "y" else cut.grow(0.05, 0), net)
        self.paint("via1", cut)

    def via2(self, x, y, net):
        cut = Rect.around(x, y, 0.14, 0.14)
        self.paint("metal2", cut.grow(0.05, 0), net)
        self.paint("metal3", cut.grow(0.05, 0.025), net)
        self.paint("via2", cut)

    def via3(self, x, y, net):
        cut = Rect.around(x, y, 0.16, 0.16)
        self.paint("metal3", cut.grow(0.05, 0), net)
        self.paint("metal4", cut.grow(0.005), net)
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
        self.labels.append({"name": name, "layer": layer, "use": use, "direction": direction, "rect": rect,
                            "box": " ".join(um(value) + "um" for value in (rect.x0, rect.y0, rect.x1, rect.y1))})

    def bridge(self):
        """Fills the gap between two shapes of one net that lie closer than their layer's spacing, which Magic
        would report as a spacing or notch error. Shapes side by side get a filler between their facing edges."""
        shapes = [shape for shape in self.paints if shape["net"] and shape["layer"] in ("metal1", "metal2")]
        for index, one in enumerate(shapes):
            for other in shapes[index + 1:]:
                if one["layer"] != other["layer"] or one["net"] != other["net"]:
                    continue
                a, b = one["rect"], other["rect"]
                gap = a.gap(b)
                if not 1e-6 < gap < SPACING[one["layer"]] - 1e-6:
                    continue
                low, high = max(a.y0, b.y0), min(a.y1, b.y1)
                if high - low >= M1_WIDTH - 1e-6:
                    left, right = (a, b) if a.x1 <= b.x0 else (b, a)
                    self.paint(one["layer"], Rect(left.x1, low, right.x0, high), one["net"])
                    continue
                low, high = max(a.x0, b.x0), min(a.x1, b.x1)
                if high - low >= M1_WIDTH - 1e-6:
                    bottom, top = (a, b) if a.y1 <= b.y0 else (b, a)
                    self.paint(one["layer"], Rect(low, bottom.y1, high, top.y0), one["net"])

    def shorts(self):
        """Pairs of metal shapes on different nets closer than their layer's spacing, as messages."""
        shapes = [shape for shape in self.paints + self.solid if shape["net"] and shape["layer"] in SPACING]
        found = []
        for index, one in enumerate(shapes):
            for other in shapes[index + 1:]:
                if one["layer"] != other["layer"] or one["net"] == other["net"]:
                    continue
                gap = one["rect"].gap(other["rect"])
                if gap + 1e-6 < SPACING[one["layer"]]:
                    found.append(f"{one['net']} {one['rect'].text()} and {other['net']} {other['rect'].text()} "
                                 f"on {one['layer']} are {snap(gap)} um apart")
        return found
