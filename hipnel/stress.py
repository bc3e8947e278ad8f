import dataclasses
import itertools
import re

import numpy

from . import measure

KIT_PREFIX = "sky130_fd_pr__"
GROUNDS = ("0", "gnd")      # ngspice keeps both global inside a subcircuit and writes no trace for them
KINDS = {"sky130_fd_pr__nfet_01v8": "1v8", "sky130_fd_pr__nfet_01v8_lvt": "1v8",
         "sky130_fd_pr__pfet_01v8": "1v8", "sky130_fd_pr__pfet_01v8_lvt": "1v8", "sky130_fd_pr__pfet_01v8_hvt": "1v8",
         "sky130_fd_pr__nfet_g5v0d10v5": "5v0", "sky130_fd_pr__pfet_g5v0d10v5": "5v0",
         "sky130_fd_pr__cap_mim_m3_1": "mim", "sky130_fd_pr__cap_mim_m3_2": "mim"}
TERMINALS = {"1v8": ("d", "g", "s", "b"), "5v0": ("d", "g", "s", "b"), "mim": ("top", "bottom")}
JUNCTIONS = {"n": (("b", "s"), ("b", "d")), "p": (("s", "b"), ("d", "b"))}    # (p side, n side)
VALUE = re.compile(r"([-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*|\{.*\}|'.*')$")


class StressError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str               # ngspice instance path, e.g. xdut.xboot1.xmn1
    model: str
    kind: str               # 1v8, 5v0 or mim
    terminals: dict         # terminal name: ngspice node name

    @property
    def channel(self):
        """'n' or 'p' for a transistor, None for a capacitor."""
        if self.kind == "mim":
            return None
        return "n" if "nfet" in self.model else "p"


@dataclasses.dataclass(frozen=True)
class Peak:
    value: float            # V
    device: str
    terminals: tuple        # the pair, or a junction's p side and n side
    time: float             # s
    run: str | None = None


# NETLIST TEXT
def cards(text):
    """The cards of a SPICE text in lowercase, with comments dropped and continuation lines joined."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError(f"continuation line {line!r} has no card to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", card).strip() for card in joined]


def positional(card):
    """The words of a card ahead of its first key=value."""
    words = card.split("=", 1)[0].split()
    return words[:-1] if "=" in card else words


@dataclasses.dataclass
class Subcircuit:
    ports: list
    cards: list


def subcircuits(text):
    """Every .subckt of a SPICE text by its name, with its ports and the cards inside it."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if len(words) < 2 or words[1] in found:
                raise StressError(f"{card!r} names no new subcircuit")
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = Subcircuit([word for word in positional(card)[2:] if word != "params:"], [])
        elif words[0] == ".ends":
            if current is None or words[1:2] not in ([], [current]):
                raise StressError(f"{card!r} closes no open subcircuit")
            current = None
        elif words[0] == ".global":
            raise StressError(f"{card!r}: global nodes are not read")
        elif current is not None:
            found[current].cards.append(card)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return found


def check_parasitic(card, cell):
    """A plain resistor or capacitor: two nodes and at most a value, without a model."""
    words = positional(card)
    if not 3 <= len(words) <= 4 or (len(words) == 4 and not VALUE.match(words[3])):
        raise StressError(f"{cell}: {words[0]} is not a plain resistor or capacitor ({card!r})")


# DEVICES
def kind_of(model):
    if model not in KINDS:
        raise StressError(f"model {model} has no stress class")
    return KINDS[model]


def kit_device(path, model, nodes):
    kind = kind_of(model)
    terminals = TERMINALS[kind]
    if len(nodes) != len(terminals):
        raise StressError(f"{path}: {len(nodes)} nodes on {model}, which has {len(terminals)}")
    return Device(path, model, kind, dict(zip(terminals, nodes)))


def flatten(text, cell, instance, nodes):
    """Every kit device under one instance of a subcircuit of the text, with its ports on the given nodes. Paths
    and nodes are named as ngspice names them (xdut.xboot1.xmn1, xdut.xboot1.n1)."""
    return list(expand(subcircuits(text), cell.lower(), instance.lower(), [node.lower() for node in nodes], ()))


def expand(definitions, cell, path, nodes, parents):
    if cell not in definitions:
        raise StressError(f"no subcircuit {cell}")
    if cell in parents:
        raise StressError(f"subcircuit {cell} contains itself")
    ports = definitions[cell].ports
    if len(nodes) != len(ports):
        raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    connected = dict(zip(ports, nodes))

    def node(name):
        return "0" if name in GROUNDS else connected.get(name, f"{path}.{name}")

    for card in definitions[cell].cards:
        words = positional(card)
        if card[0] in "cr":
            check_parasitic(card, cell)
            continue
        if words[0] == ".param":
            continue
        if card[0] != "x" or len(words) < 2:
            raise StressError(f"{cell}: cannot read {card!r}")

        name, target = words[0], words[-1]
        inner = [node(word) for word in words[1:-1]]
        if target in definitions:
            yield from expand(definitions, target, f"{path}.{name}", inner, (*parents, cell))
        elif target.startswith(KIT_PREFIX):
            yield kit_device(f"{path}.{name}", target, inner)
        else:
            raise StressError(f"{cell}: {name} instantiates {target}, neither a subcircuit of the text nor a "
                              f"kit device")


# WAVEFORMS
def read_voltages(path):
    """Time (s) and every node voltage of an ngspice raw file, as {node: wave}."""
    traces = measure.read(path, lambda name: name.startswith("v("))
    time = traces.pop("time")
    return time, {name[2:-1]: wave for name, wave in traces.items()}


def wave(voltages, device, terminal, size):
    node = device.terminals[terminal]
    if node == "0":
        return numpy.zeros(size)
    if node not in voltages:
        raise StressError(f"no voltage on node {node}, terminal {terminal} of {device.path}")
    values = numpy.asarray(voltages[node], dtype=float)
    if values.shape != (size,):
        raise StressError(f"node {node} has {values.size} samples against {size} times")
    return values


def extreme(time, values, device, terminals):
    index = int(numpy.argmax(values))
    return Peak(float(values[index]), device.path, terminals, float(time[index]))


def larger(best, candidate):
    return candidate if best is None or candidate.value > best.value else best


def peaks(devices, time, voltages):
    """The largest voltage between two terminals of a device of each class, as {class: Peak}."""
    time = numpy.asarray(time, dtype=float)
    found = {}
    for device in devices:
        for first, second in itertools.combinations(device.terminals, 2):
            difference = numpy.abs(wave(voltages, device, first, time.size) - wave(voltages, device, second, time.size))
            found[device.kind] = larger(found.get(device.kind), extreme(time, difference, device, (first, second)))
    if not found:
        raise StressError("no devices to measure")
    return found


def forward_bias(devices, time, voltages):
    """The largest forward bias of a bulk junction of any transistor, a Peak. It is negative where every junction
    stays reverse-biased."""
    time = numpy.asarray(time, dtype=float)
    best = None
    for device in devices:
        for anode, cathode in JUNCTIONS.get(device.channel, ()):
            bias = wave(voltages, device, anode, time.size) - wave(voltages, device, cathode, time.size)
            best = larger(best, extreme(time, bias, device, (anode, cathode)))
    if best is None:
        raise StressError("no transistors to measure")
    return best


# RUNS
def examine(path, devices):
    """The peaks of each class and the forward bias of one raw file."""
    time, nodes = read_voltages(path)
    return peaks(devices, time, nodes), forward_bias(devices, time, nodes)


def combine(results):
    """The worst peak of each class and the worst forward bias of several runs, given as {run: (peaks, bias)}, each
    marked with the run it came from."""
    if not results:
        raise StressError("no runs to combine")
    found, bias = {}, None
    for run, (run_peaks, run_bias) in results.items():
        for kind, peak in run_peaks.items():
            found[kind] = larger(found.get(kind), dataclasses.replace(peak, run=run))
        bias = larger(bias, dataclasses.replace(run_bias, run=run))
    return found, bias


def worst(runs):
    """combine over runs given as {run: (raw file, devices)}."""
    return combine({run: examine(path, devices) for run, (path, devices) in runs.items()})
