import os
import sys
from pathlib import Path

# The project's own package comes first, so that a patched copy of the project is the one that runs.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from hipnel import measure, ngspice  # noqa: E402

HIGH_UNTIL = 2.1e-6  # IN high from 100 ns, then low until 4.1 us
LOW_UNTIL = 4.1e-6

SETTLE = """* static, first run: hipnel_nls settled in each state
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

OPERATING = """* static, second run: hipnel_nls at its operating point in each state, from the settled levels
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
print ivnn_out_vnn_na ivnn_out_gnd_na
.endc
.end
"""


class StaticError(Exception):
    pass


def inside(name):
    """A voltage of the shifter under test: its internal nodes, but for the devices' own, and OUT."""
    return (name.startswith("v(xdut.") and "#" not in name) or name == "v(out)"


def settled(path, times):
    """Every voltage of the shifter (its internal nodes and OUT) at each of the given times of the raw file."""
    traces = measure.read(path, inside)
    time = traces.pop("time")
    if time[-1] < max(times) * (1 - 1e-6):
        raise StaticError(f"{path}: the run ends at {time[-1]:.3g} s, before {max(times):.3g} s")
    if "v(out)" not in traces or len(traces) < 2:
        raise StaticError(f"{path}: no voltages of xdut")
    return [{name[2:-1]: float(numpy.interp(at, time, wave)) for name, wave in traces.items()} for at in times]


def nodesets(levels, instance):
    """.nodeset lines that put one copy of the shifter at the levels of the settled one."""
    lines = []
    for node, value in sorted(levels.items()):
        name = f"out{instance}" if node == "out" else f"x{instance}." + node[len("xdut."):]
        lines.append(f".nodeset v({name})={value:.6g}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    files = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    deck = SETTLE.format(**files, high_until=HIGH_UNTIL, falls=HIGH_UNTIL + 1e-10, low_until=LOW_UNTIL)
    ngspice.run(deck, folder, "settle")
    high, low = settled(folder / "settle.raw", [HIGH_UNTIL, LOW_UNTIL])
    deck = OPERATING.format(**files, nodesets="\n".join([nodesets(high, "high"), nodesets(low, "low")]))
    values = ngspice.run(deck, folder, "operating")
    where = folder / "operating.log"
    for name in ("ivnn_out_vnn_na", "ivnn_out_gnd_na"):
        print(f"{name} = {ngspice.figure(values, name, where):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, StaticError, measure.MeasureError, ngspice.SimulationError) as error:
        print(f"static: {error!r}", file=sys.stderr)
        sys.exit(1)
