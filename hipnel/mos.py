import dataclasses

from . import design
from .geometry import CONTACT, SIZE_GRID, LayoutError, Rect, snap

GATE_TO_DIFF_CONTACT = 0.145  # channel edge to the centre of the contact column
DIFF_COLUMN = 2 * GATE_TO_DIFF_CONTACT  # a contact column's diffusion, from the gate edge to the next gate or the end


def role(index):
    """The terminal of the contact column at index, counted from the left: the drain first, then alternating."""
    return "d" if index % 2 == 0 else "s"


def diffusion(nf, terminal):
    """The area (um^2) and perimeter (um) of the drain or source ('d' or 's') of a device of nf fingers, as Magic
    extracts them, each as (per um of the device's width, fixed part). Every column adds DIFF_COLUMN * w / nf to
    the area and 2 * (DIFF_COLUMN + w / nf) to the perimeter."""
    columns = sum(role(index) == terminal for index in range(nf + 1))
    return (columns * DIFF_COLUMN / nf, 0.0), (2 * columns / nf, 2 * columns * DIFF_COLUMN)


@dataclasses.dataclass
class Mos:
    """One transistor placed by the kit generator, origin at its channel centre. Fingers run left to right, the
    first contact column is the drain and the columns alternate."""

    device: design.Device
    x: float = 0.0
    y: float = 0.0
    top: bool = True  # poly contact above the channel
    bottom: bool = True
    guard: bool = False
    polycov: int = 100

    @property
    def name(self):
        return self.device.name

    @property
    def w(self):
        return self.device.w

    @property
    def l(self):
        return self.device.l

    @property
    def nf(self):
        return self.device.nf

    @property
    def pmos(self):
        return self.device.model.startswith("pfet")

    @property
    def thick(self):
        return "g5v0d10v5" in self.device.model

    @property
    def finger_w(self):
        return self.w / self.nf

    @property
    def gate_to_poly_contact(self):
        return 0.32 if self.pmos else 0.275

    @property
    def pitch(self):
        """From one contact column to the next."""
        return self.l + 2 * GATE_TO_DIFF_CONTACT

    @property
    def contact_x(self):
        return self.nf * self.pitch / 2

    @property
    def diff_half_length(self):
        return self.contact_x + CONTACT / 2 + 0.06

    @property
    def gate_y(self):
        return self.finger_w / 2 + self.gate_to_poly_contact

    def columns(self):
        """The contact columns, left to right, as (x, 'd' or 's')."""
        return [(self.x - self.contact_x + index * self.pitch, role(index)) for index in range(self.nf + 1)]

    def pad(self, x):
        """The metal1 strip on the contact column at x."""
        return Rect.around(x, self.y, 0.115, self.finger_w / 2)

    def gate_pads(self, side):
        """Metal1 on each finger's poly contact, above (side 1) or below (-1) the channel."""
        if not (self.top if side > 0 else self.bottom):
            raise LayoutError(f"{self.name} has no poly contact on that side")
        half = max((self.l - 0.16) * self.polycov / 100, CONTACT) / 2 + 0.06
        first = self.x - self.contact_x + self.pitch / 2
        return [Rect.around(first + index * self.pitch, self.y + side * self.gate_y, half, 0.115)
                for index in range(self.nf)]

    def reach(self, side):
        """Outermost poly edge above (side 1) or below (-1) the channel centre."""
        has_contact = self.top if side > 0 else self.bottom
        return self.gate_y + CONTACT / 2 + 0.08 if has_contact else self.finger_w / 2 + 0.13

    @property
    def origin_y(self):
        # The generator centres the device's bounding box on the cell origin, so a device with one
        # poly contact has its channel off the origin.
        return self.y + snap((self.reach(1) - self.reach(-1)) / 2)

    def guard_ring(self):
        """Half sizes of the generator's guard ring (to its contacts) and of the n-well around it, both centred on
        the device's origin."""
        tap_space, gate_space, ring_half = (0.38, 0.38, 0.145) if self.thick else (0.28, 0.20, 0.085)
        x = self.diff_half_length + tap_space + 0.06 + CONTACT / 2
        y = (self.reach(1) + self.reach(-1)) / 2 + gate_space + 0.06 + CONTACT / 2
        well = max(ring_half + (0.33 if self.thick else 0.0), CONTACT / 2 + 0.06 + 0.18)
        return x, y, x + well, y + well

    def parameters(self):
        return {"w": snap(self.finger_w), "l": snap(self.l), "nf": self.nf, "m": 1, "guard": int(self.guard),
                "topc": int(self.top), "botc": int(self.bottom), "polycov": self.polycov,
                "viagate": self.polycov}


def check_device(device):
    if device.nf < 1:
        raise LayoutError(f"{device.name}: nf = {device.nf} is not a finger count")
    if device.nf > 1 and "01v8" in device.model and device.l < 0.26:
        # the generator then alternates the poly contacts above and below the channel, which the placer's rows
        # do not route
        raise LayoutError(f"{device.name}: {device.nf} fingers of l = {device.l:g} um have poly contacts on both "
                          f"sides, which the placer does not draw")
    for field in ("w", "l"):
        value = getattr(device, field)
        if not 0 < value < 100:
            raise LayoutError(f"{device.name}.{field} = {value} um is not a size the layout can draw")
    for value, what in ((device.w / device.nf, "w per finger"), (device.l, "l")):
        if abs(value / SIZE_GRID - round(value / SIZE_GRID)) > 1e-6:
            raise LayoutError(f"{device.name}: {what} = {value:g} um is off the {SIZE_GRID} um grid on which the "
                              f"kit's generators centre a device")
