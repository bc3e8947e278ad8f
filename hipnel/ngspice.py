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


def models(corner, kit_name="sky130A", mismatch=False):
    """The cards that load the kit at one corner: its transistor section with the corner's passives, and with the
    kit's device mismatch where asked."""
    folder = kit.models_folder(kit_name)
    passives = corner.passives
    switches = dict(kit.SECTION_SWITCHES, MC_MM_SWITCH=1) if mismatch else kit.SECTION_SWITCHES
    lines = [".param " + " ".join(f"{name}={value}" for name, value in switches.items())]
    for name in (f"parameters_fet_{corner.process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
                 "models_global", "models_fet", "models_diodes", "models_capacitors"):
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise kit.KitError(f"{path}: no such file")
        lines.append(f".include {path}")
    return lines


def header(corner, vdd=None, seed=None):
    """The kit at one corner, its temperature and its parameters; with a seed, one mismatch sample of the kit."""
    lines = models(corner, mismatch=seed is not None)
    lines += [f".option seed={seed}"] if seed is not None else []
    lines += [f".temp {corner.temp:g}", f".param vdd={vdd if vdd is not None else corner.vdd:g}"]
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


class Session:
    """One ngspice kept running in its own folder on one thread, fed commands on its input (ngspice -p), so that a
    circuit is loaded once and then moved with alterparam and reset. Everything it prints goes to session.log."""

    MARK = "@@hipnel-session"

    def __init__(self, folder):
        executable = shutil.which("ngspice")
        if executable is None:
            raise SimulationError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.log = open(self.folder / "session.log", "w")
        # Line buffering on ngspice's output, so that each command's answer arrives as it is printed.
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", executable, "-p"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.count = 0

    def send(self, commands):
        """Runs the commands and returns what ngspice printed for them. An error, a refused command or an ngspice
        that stops is a SimulationError."""
        self.count += 1
        mark = f"{self.MARK}-{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"{self.folder}: ngspice no longer takes commands ({error})") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"{self.folder}: ngspice stopped with {self.process.wait()} during "
                                  f"{'; '.join(commands)}; see session.log")
        self.log.flush()
        # ngspice echoes each command after its prompt; only its answers are judged.
        answers = "".join(line for line in printed if " -> " not in line)
        refused = [line for line in answers.splitlines()
                   if (FAILURES.match(line) or "no such command" in line) and "warning" not in line.lower()]
        if refused:
            raise SimulationError(f"{self.folder}: {'; '.join(commands)[:200]}: {refused[0].strip()}; see session.log")
        return answers

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def figures(text):
    """Every 'name = number' at the start of a line of an ngspice log; a name printed twice keeps its last value."""
    return {key: float(value) for key, value in PRINTED.findall(text)}


def figure(values, name, where):
    if name not in values:
        raise SimulationError(f"{where}: no figure {name}")
    return values[name]
