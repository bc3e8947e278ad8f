import os
import sys
from pathlib import Path

# The project's own package comes first, so that a patched copy of the project is the one that runs.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hipnel import measure, ngspice, operating, stress  # noqa: E402

CELL = "hipnel_nls"
TRANSIENT = ROOT / "benches" / "transient.sp"
CLASSES = {"1v8": "peak_1v8_v", "5v0": "peak_5v0_v", "mim": "peak_mim_v"}

# EDGES FROM LEAKED LEVELS
# Before each edge the switch whose IN is high holds BOOT and N1 boosted, and leakage lifts them for as long as
# IN is held, so each edge starts from three levels of both nodes: the held state's operating point, VSS and
# half-way to V1. Switch 1 is boosted before IN falls, switch 2 before IN rises.
EDGE_AT = 5e-9
EDGE_STOP = 60e-9
EDGES = {"rise": ("low", "xboot2", "boot2", "0", "{vdd}"), "fall": ("high", "xboot1", "boot1", "{vdd}", "0")}
LEVELS = ("held", "vss", "half")

EDGE_DECK = """* stress edges: hipnel_nls, each IN edge from BOOT and N1 at a leaked level
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vneg vnn 0 {{vnn}}
{copies}
.option method=gear
.tran 5p {stop:g} 0 20p
.control
run
write edges.raw
.endc
.end
"""


class BenchError(Exception):
    pass


def node(levels, *names):
    """The first of the names that the settled shifter has: the schematic's hierarchy keeps a switch's own nodes
    as xboot1.n1, and the extracted netlist flattens them to xboot1_n1."""
    for name in names:
        if name in levels:
            return name
    raise BenchError(f"the netlist has none of the nodes {', '.join(names)}")


def edge_copies(levels, held, v1):
    """The lines of the six copies: for each edge and level, IN, the copy, OUT's load, the .nodeset of the state
    before the edge and the .ic of the boosted switch's BOOT and N1."""
    lines = []
    for edge, (state, switch, boot, before, after) in EDGES.items():
        boot_node = node(levels[state], f"xdut.{boot}")
        n1_node = node(levels[state], f"xdut.{switch}.n1", f"xdut.{switch}_n1")
        starts = {"held": (held[f"{edge}_boot"], held[f"{edge}_n1"]), "vss": (0.0, 0.0), "half": (v1 / 2, v1 / 2)}
        for level in LEVELS:
            name = f"{edge}_{level}"
            boot_start, n1_start = starts[level]
            lines += [f"* {name.upper()}",
                      f"vin_{name} in_{name} 0 pwl(0 {before} {EDGE_AT:g} {before} {EDGE_AT + 1e-10:g} {after})",
                      f"x{name} in_{name} out_{name} vdd vnn vss {CELL}", f"cout_{name} out_{name} vss {{cload}}",
                      operating.nodesets({key: value for key, value in levels[state].items()
                                          if key not in (boot_node, n1_node)}, name, out=f"out_{name}"),
                      f".ic v(x{name}.{boot_node[5:]})={boot_start:.6g} v(x{name}.{n1_node[5:]})={n1_start:.6g}"]
    return "\n".join(lines)


def stimulus(path, name, header, netlist):
    """A bench deck's circuit with every node saved, on the header and netlist of this run."""
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    text = path.read_text()
    title, body = text.split("\n", 1)
    if ".control" not in body:
        raise BenchError(f"{path}: no .control block")
    circuit = body[:body.index(".control")]
    return f"{title}\n.include {header}\n.include {netlist}\n{circuit}.control\nrun\nwrite {name}.raw\n.endc\n.end\n"


def instances(deck):
    """(instance, nodes) of every copy of the shifter in a deck."""
    found = []
    for line in deck.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1] == CELL:
            found.append((words[0], words[1:-1]))
    if not found:
        raise BenchError(f"a stress deck holds no {CELL}")
    return found


def probes(levels):
    """BOOT and N1 of the boosted switch in each held state, as nodes of the operating point's copies."""
    found = {}
    for edge, (state, switch, boot, _, _) in EDGES.items():
        copy = "xhigh" if state == "high" else "xlow"
        found[f"{edge}_boot"] = f"{copy}.{boot}"
        found[f"{edge}_n1"] = copy + node(levels[state], f"xdut.{switch}.n1", f"xdut.{switch}_n1")[4:]
    return found


def stimuli(arguments):
    """The decks whose stimuli the bench reruns: the transient bench's, and the built standby deck that the
    configuration names."""
    if len(arguments) != 1:
        raise BenchError("usage: stress.py STANDBY, the built standby deck that the standby bench runs")
    return {"transient": TRANSIENT, "standby": Path(arguments[0])}


def devices(netlist, deck):
    return [device for instance, nodes in instances(deck) for device in stress.flatten(netlist, CELL, instance, nodes)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    files = {"header": header, "netlist": netlist}
    netlist_text = Path(netlist).read_text()

    # HELD STATES AND V1
    levels, held = operating.held(header, netlist, folder / "held", probes)
    boot = measure.read(folder / "held" / "settle.raw", ["v(xdut.boot1)"])["v(xdut.boot1)"]
    v1 = float(boot.min())
    if v1 >= 0:
        raise BenchError(f"BOOT1 never went below VSS in the settling run ({v1:.3g} V), so V1 is unknown")

    # RUNS
    decks = {"edges": EDGE_DECK.format(**files, copies=edge_copies(levels, held, v1), stop=EDGE_STOP)}
    for name, path in stimuli(sys.argv[1:]).items():
        decks[name] = stimulus(path, name, header, netlist)
    runs = {}
    for name, deck in decks.items():
        ngspice.run(deck, folder / name, name)
        runs[name] = (folder / name / f"{name}.raw", devices(netlist_text, deck))
    peaks, bias = stress.worst(runs)

    # FIGURES
    for kind, figure in CLASSES.items():
        if kind == "mim" and kind not in peaks:
            continue
        if kind not in peaks:
            raise BenchError(f"the netlist has no {kind} device")
        peak = peaks[kind]
        print(f"{figure} = {peak.value:.5g}")
        print(f"stress: {figure} from {peak.device} {'-'.join(peak.terminals)} in {peak.run} at "
              f"{peak.time * 1e9:.3f} ns")
    print(f"forward_bias_v = {bias.value:.5g}")
    print(f"stress: forward_bias_v from {bias.device} {'-'.join(bias.terminals)} in {bias.run} at "
          f"{bias.time * 1e9:.3f} ns")
    print(f"stress: V1 {v1:.4f} V, held BOOT and N1 " + ", ".join(f"{name} {value:.4f} V" for name, value in held.items()
                                                                   if name.endswith(("_boot", "_n1"))))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, BenchError, stress.StressError, operating.OperatingError, measure.MeasureError,
            ngspice.SimulationError) as error:
        print(f"stress: {error!r}", file=sys.stderr)
        sys.exit(1)
