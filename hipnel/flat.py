"""The refinement's netlist of a cell as its extraction sees it (architecture, section "Sizing"; design review, E2
and E8): the schematic flattened under the extraction's net names, with every capacitor of the latest extraction
between the two nets that it joins, the NET__* pieces of a net merged into it."""

import dataclasses
import re
from pathlib import Path

from . import ROOT, design, stress

EXTRACTED = ROOT / "build" / "extracted"
TOLERANCE = 0.01            # the largest share of a net's extracted capacitance that the loop may lose
MARK = "cx"                 # the prefix of the capacitors that carry() writes
VALUE = re.compile(r"^[-+]?\d*\.?\d+(?:e[-+]?\d+)?$", re.IGNORECASE)


class FlatError(design.DesignError):
    pass


def extracted(cell, folder=EXTRACTED):
    """The netlist that `signoff extract` writes of a cell."""
    return Path(folder) / f"{cell}.spice"


# THE SCHEMATIC, FLAT
def flatten(netlist, cell=design.SHIFTER):
    """The netlist with the cell's subcircuit made flat: a device inside an instance of another subcircuit is named
    INSTANCE_DEVICE and the instance's inner nets INSTANCE_NET, as Magic's flat extraction names them (xboot1/n1
    becomes xboot1_n1). Every other subcircuit of the netlist is kept as it stands, in lowercase."""
    try:
        definitions = stress.subcircuits(netlist)
    except stress.StressError as error:
        raise FlatError(str(error)) from None
    if cell not in definitions:
        raise FlatError(f"the netlist has no subcircuit {cell}")
    ports = definitions[cell].ports
    lines = list(expand(definitions, cell, "", dict(zip(ports, ports)), ()))
    text = [f".subckt {name} {' '.join(found.ports)}\n" + "".join(card + "\n" for card in found.cards)
            + f".ends {name}\n" for name, found in definitions.items() if name != cell]
    text.append(f".subckt {cell} {' '.join(ports)}\n* FLAT: each switch's devices and nets under the extraction's "
                f"names\n" + "".join(line + "\n" for line in lines) + f".ends {cell}\n")
    return "".join(text)


def expand(definitions, cell, prefix, connected, parents):
    if cell in parents:
        raise FlatError(f"subcircuit {cell} contains itself")
    for card in definitions[cell].cards:
        words = stress.positional(card)
        if card[0] != "x" or len(words) < 3:
            raise FlatError(f"{cell}: cannot flatten {card!r}, only subcircuit and kit device instances")
        name, target = words[0], words[-1]
        nodes = [connected.get(node, f"{prefix}{node}") for node in words[1:-1]]
        if target in definitions:
            ports = definitions[target].ports
            if len(nodes) != len(ports):
                raise FlatError(f"{cell}: {name} gives {len(nodes)} nets to the {len(ports)} ports of {target}")
            yield from expand(definitions, target, f"{prefix}{name}_", dict(zip(ports, nodes)), (*parents, cell))
        elif target.startswith(stress.KIT_PREFIX):
            rest = card.split(None, len(words))[len(words):]
            yield " ".join([f"{prefix}{name}" if prefix else name, *nodes, target, *rest])
        else:
            raise FlatError(f"{cell}: {name} instantiates {target}, neither a subcircuit of the netlist nor a kit "
                            f"device")


def nets(netlist, cell):
    """Every net of a subcircuit: its ports and each node of its cards."""
    try:
        found = stress.subcircuits(netlist)[cell]
    except stress.StressError as error:
        raise FlatError(str(error)) from None
    except KeyError:
        raise FlatError(f"the netlist has no subcircuit {cell}") from None
    named = set(found.ports)
    for card in found.cards:
        words = stress.positional(card)
        named.update(words[1:-1] if card[0] == "x" else words[1:3])
    return named


# THE EXTRACTION'S CAPACITORS
@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple             # the two nets, each piece NET__* merged into NET
    value: float            # F


def merged(node):
    return node.lower().split("__", 1)[0]


def capacitors(text, cell):
    """Every capacitor of the cell's subcircuit in an extracted netlist, between the nets of its two pieces."""
    inside, seen, found = False, False, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) != 4 or not VALUE.match(words[3]) or float(words[3]) < 0:
                raise FlatError(f"cannot read the capacitor {line.strip()!r}")
            found.append(Capacitor(words[0], (merged(words[1]), merged(words[2])), float(words[3])))
    if not seen:
        raise FlatError(f"the extracted netlist has no subcircuit {cell}")
    if not found:
        raise FlatError(f"the extracted netlist holds no capacitor of {cell}")
    return found


def per_net(pairs):
    """The capacitance on each net of {(net, net): F}, a capacitor counted once on each net that it touches."""
    totals = {}
    for pair, value in pairs.items():
        for net in set(pair):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def carry(netlist, extraction, cell=design.SHIFTER, tolerance=TOLERANCE):
    """The netlist with the cell's extracted capacitors written before its .ends, one capacitor for each pair of
    nets that the extraction joins, holding their sum. Fails, naming the net, where a capacitor names a net that
    the cell lacks, or where the capacitance that the written netlist carries on a net differs from the
    extraction's on that net by more than the tolerance."""
    found = capacitors(extraction, cell)
    named = nets(netlist, cell)
    extracted_pairs, pairs = {}, {}
    for capacitor in found:
        for net in capacitor.nets:
            if net not in named:
                raise FlatError(f"{cell}: the extraction's capacitor {capacitor.name} lies on the net {net}, which "
                                f"the loop's netlist lacks")
        key = tuple(sorted(capacitor.nets))
        extracted_pairs[key] = extracted_pairs.get(key, 0.0) + capacitor.value
        if capacitor.nets[0] != capacitor.nets[1]:
            pairs[key] = pairs.get(key, 0.0) + capacitor.value
    lines = [f"{MARK}{index} {a} {b} {value:.6e}" for index, ((a, b), value) in enumerate(sorted(pairs.items()))]
    marker = f".ends {cell}"
    at = netlist.lower().rfind(marker)
    if at < 0:
        raise FlatError(f"the netlist has no subcircuit {cell}")
    written = (netlist[:at] + f"* THE EXTRACTION'S CAPACITORS, {len(found)} MERGED INTO {len(lines)} BETWEEN NETS\n"
               + "".join(line + "\n" for line in lines) + netlist[at:])
    conserved(written, extracted_pairs, cell, tolerance)
    return written


def carried(netlist, cell):
    """The capacitors that carry() wrote into the cell, read back: {(net, net): F}."""
    try:
        cards = stress.subcircuits(netlist)[cell].cards
    except (stress.StressError, KeyError) as error:
        raise FlatError(f"cannot read the subcircuit {cell}: {error}") from None
    found = {}
    for card in cards:
        words = card.split()
        if not re.fullmatch(rf"{MARK}\d+", words[0]):
            continue
        if len(words) != 4 or not VALUE.match(words[3]):
            raise FlatError(f"{cell}: cannot read the written capacitor {card!r}")
        key = tuple(sorted(words[1:3]))
        found[key] = found.get(key, 0.0) + float(words[3])
    return found


def conserved(netlist, extracted_pairs, cell, tolerance=TOLERANCE):
    """Fails, naming the net that is furthest off, where the capacitance on a net of the written netlist differs
    from the extraction's by more than the tolerance."""
    have, want = per_net(carried(netlist, cell)), per_net(extracted_pairs)
    gaps = {net: abs(have.get(net, 0.0) - total) / total for net, total in want.items() if total > 0}
    gaps.update({net: float("inf") for net in have if net not in want})
    if not gaps:
        raise FlatError(f"{cell}: the extraction carries no capacitance")
    net, gap = max(sorted(gaps.items()), key=lambda item: item[1])
    if gap > tolerance:
        raise FlatError(f"{cell}: the loop's netlist carries {have.get(net, 0.0) * 1e15:.4g} fF on the net {net}, "
                        f"against {want.get(net, 0.0) * 1e15:.4g} fF in the extraction ({gap:.2%} apart, at most "
                        f"{tolerance:.0%})")
