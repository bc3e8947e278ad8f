import numpy

from . import measure, ngspice

HIGH_UNTIL = 2.1e-6  # IN high from 100 ns, then low until 4.1 us
LOW_UNTIL = 4.1e-6

SETTLE = """* settle: hipnel_nls held in each state
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vneg vnn 0 {{vnn}}
vinput in 0 pwl(0 0 100n 0 100.1n {{vdd}} {high_until:g} {{vdd}} {falls:g} 0)
xdut in out vdd vnn vss hipnel_nls
cout out vss {{cload}}
.option method=gear
.tran 1n {low_until:g} 0 5n
.control
run
write settle.raw
.endc
.end
"""

OPERATING = """* operating: hipnel_nls at its operating point in each state, from the settled levels
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vneghigh vnnhigh 0 {{vnn}}
vneglow vnnlow 0 {{vnn}}
xhigh vdd outhigh vdd vnnhigh vss hipnel_nls
xlow vss outlow vdd vnnlow vss hipnel_nls
{nodesets}
.control
op
let ivnn_out_vnn_na = abs(i(vneghigh))*1e9
let ivnn_out_gnd_na = abs(i(vneglow))*1e9
{probes}
print ivnn_out_vnn_na ivnn_out_gnd_na {names}
.endc
.end
"""


class OperatingError(Exception):
    pass


def inside(name):
    """A voltage of the shifter under test: its internal nodes, but for the devices' own, and OUT."""
    return (name.startswith("v(xdut.") and "#" not in name) or name == "v(out)"


def settled(path, times):
    """Every voltage of the shifter (its internal nodes and OUT) at each of the given times of the raw file."""
    traces = measure.read(path, inside)
    time = traces.pop("time")
    if time[-1] < max(times) * (1 - 1e-6):
        raise OperatingError(f"{path}: the run ends at {time[-1]:.3g} s, before {max(times):.3g} s")
    if "v(out)" not in traces or len(traces) < 2:
        raise OperatingError(f"{path}: no voltages of xdut")
    return [{name[2:-1]: float(numpy.interp(at, time, wave)) for name, wave in traces.items()} for at in times]


def nodesets(levels, instance, out=None):
    """.nodeset lines that put one copy of the shifter at the levels of the settled one."""
    lines = []
    for node, value in sorted(levels.items()):
        name = (out or f"out{instance}") if node == "out" else f"x{instance}." + node[len("xdut."):]
        lines.append(f".nodeset v({name})={value:.6g}")
    return "\n".join(lines)


def held(header, netlist, folder, probes=None):
    """The shifter settled in each state by a transient, then at its operating point in each state from there:
    the levels of the transient at the end of each state, and what the operating point printed. The probes, a
    function of those levels, name further nodes of the copies xhigh and xlow to print ({name: node})."""
    files = {"header": header, "netlist": netlist}
    ngspice.run(SETTLE.format(**files, high_until=HIGH_UNTIL, falls=HIGH_UNTIL + 1e-10, low_until=LOW_UNTIL),
                folder, "settle")
    high, low = settled(folder / "settle.raw", [HIGH_UNTIL, LOW_UNTIL])
    probes = probes({"high": high, "low": low}) if probes else {}
    deck = OPERATING.format(**files, nodesets="\n".join([nodesets(high, "high"), nodesets(low, "low")]),
                            probes="\n".join(f"let {name} = v({node})" for name, node in probes.items()),
                            names=" ".join(probes))
    values = ngspice.run(deck, folder, "operating")
    where = folder / "operating.log"
    printed = {name: ngspice.figure(values, name, where) for name in ("ivnn_out_vnn_na", "ivnn_out_gnd_na", *probes)}
    return {"high": high, "low": low}, printed
