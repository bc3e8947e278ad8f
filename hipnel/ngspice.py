import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
FAILURES = re.compile(r"^(?:Error\b|.*\berror\b|.*failed|.*Timestep too small|.*singular matrix)", re.I | re.M)


class SimulationError(Exception):
    pass


def models(corner, kit_name="sky130A"):
    """The cards that load the kit at one corner: its transistor section with the corner's passives."""
    folder = kit.models_folder(kit_name)
    passives = corner.passives
    lines = [".param " + " ".join(f"{name}={value}" for name, value in kit.SECTION_SWITCHES.items())]
    for name in (f"parameters_fet_{corner.process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
                 "models_global", "models_fet", "models_diodes", "models_capacitors"):
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise kit.KitError(f"{path}: no such file")
        lines.append(f".include {path}")
    return lines


def header(corner, vdd=None):
    lines = models(corner) + [f".temp {corner.temp:g}", f".param vdd={vdd if vdd is not None else corner.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="deck"):
    """Runs one batch ngspice on one thread in its own folder; returns every 'name = number' it printed."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder / name}.sp: ngspice exited with {result.returncode}; see {name}.log")
    failed = [line for line in FAILURES.findall(log) if "warning" not in line.lower()]
    if failed:
        raise SimulationError(f"{folder / name}.sp: {failed[0].strip()}")
    return figures(log)


def figures(text):
    """Every 'name = number' at the start of a line of an ngspice log; a name printed twice keeps its last value."""
    return {key: float(value) for key, value in PRINTED.findall(text)}


def figure(values, name, where):
    if name not in values:
        raise SimulationError(f"{where}: no figure {name}")
    return values[name]
