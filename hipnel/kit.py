import dataclasses
import os
import re
import tomllib
from pathlib import Path

import sympy

from . import ROOT

LIMITS = ROOT / "signoff" / "hipnel.limits.toml"
KITS = ("sky130A",)
JUNCTION_MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"

# Switches of the kit's non-statistical sections: no Monte Carlo, full corner shift.
SECTION_SWITCHES = {"corner_factor": 1, "process_mc_factor": 1, "mismatch_factor": 1, "MC_PR_SWITCH": 0, "MC_MM_SWITCH": 0}


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Value:
    """A number read from the kit, with the file and parameter it came from."""
    value: float
    file: Path
    parameter: str

    def __float__(self):
        return self.value

    def source(self):
        return f"{self.file.name}:{self.parameter}"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    params: dict

    @property
    def passives(self):
        return {"typ": "nom"}.get(self.cap, self.cap)


def corners(limits=LIMITS):
    """The corners of the specification, in its order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{limits}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("cap", "typ"), dict(entry.get("params", {}))))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{limits}: corner {entry.get('name', '?')}: {error!r}") from None
    if not found:
        raise KitError(f"{limits}: no corner")
    return found


def rows(limits=LIMITS):
    """The rows of the specification, as {name: row}."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{limits}: {error}") from None
    return {row["name"]: row for row in table.get("spec", [])}


def corner(name, limits=LIMITS):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise KitError(f"{limits}: no corner {name}")


def models_folder(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit}: this project reads {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise KitError(f"{folder}: no such folder")
    return folder


# PARSING
def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror or error}") from None


def _logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")


def _assignments(text):
    """name = expression pairs of a .param or .model card, each expression running to the next name."""
    marks = list(NAME.finditer(text))
    return [(mark[1], text[mark.end():following.start() if following else len(text)].strip())
            for mark, following in zip(marks, marks[1:] + [None])]


def parameters(path):
    """Every .param of a kit file, as {name: expression}."""
    found = {}
    for line in _logical_lines(_text(path)):
        if line.lower().startswith(".param"):
            found.update(_assignments(line[len(".param"):]))
    return found


def model_card(path, subcircuit):
    """The assignments of the one .model card inside a subcircuit."""
    lines = _logical_lines(_text(path))
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", subcircuit]]
    if not starts:
        raise KitError(f"{path}: no subcircuit {subcircuit}")
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.lower().startswith(".model"):
            words = line.split(None, 3)
            return dict(_assignments(words[3] if len(words) > 3 else ""))
    raise KitError(f"{path}: subcircuit {subcircuit} has no .model card")


FUNCTIONS = {name: sympy.Function(name) for name in ("GAUSS", "AGAUSS")}


def evaluate(expression, known, where):
    """A kit expression as a number, with the section switches and the names already known."""
    text = expression.strip()
    text = re.sub(r"\{([^}]*)\}", r"(\1)", text)
    try:
        parsed = sympy.sympify(text, locals=dict(FUNCTIONS) | {name: sympy.Symbol(name) for name in (*known, *SECTION_SWITCHES)})
    except (sympy.SympifyError, SyntaxError, TypeError) as error:
        raise KitError(f"{where}: '{expression}' does not parse ({error})") from None
    value = parsed.subs({sympy.Symbol(name): number for name, number in (SECTION_SWITCHES | known).items()})
    if not value.is_number or not value.is_real:
        raise KitError(f"{where}: '{expression}' is not a number here (left: {value})")
    return float(value)


def _read(path, table, name, known=None):
    if name not in table:
        raise KitError(f"{path}: no parameter {name}")
    return Value(evaluate(table[name], known or {}, f"{path.name}:{name}"), path, name)


# JUNCTION: ISOLATED P-WELL TO DEEP N-WELL
@dataclasses.dataclass(frozen=True)
class Junction:
    """Per-area (F/um2) and per-perimeter (F/um) depletion capacitance and its grading, at the model's tref."""
    cj: Value
    cjsw: Value
    mj: Value
    mjsw: Value
    pb: Value
    php: Value
    cta: Value
    ctp: Value
    tpb: Value
    tphp: Value
    tref: Value
    process_cj: Value

    def at(self, temp):
        """cj, cjsw, pb and php at temp (C), as the model's tlevc = 1 scales them."""
        delta = temp - self.tref.value
        return (self.cj.value * (1 + self.cta.value * delta), self.cjsw.value * (1 + self.ctp.value * delta),
                self.pb.value - self.tpb.value * delta, self.php.value - self.tphp.value * delta)

    def values(self):
        return [getattr(self, field.name) for field in dataclasses.fields(self)]


def junction(process, kit="sky130A"):
    folder = models_folder(kit)
    process_file = folder / f"parameters_fet_{process}.spice"
    process_cj = _read(process_file, parameters(process_file), "sw_pw_dnw_cj")
    global_file = folder / "models_global.spice"
    func = _read(global_file, parameters(global_file), "sw_func_pw_dnw_cj", {"sw_pw_dnw_cj": process_cj.value})
    model_file = folder / "models_diodes.spice"
    card = model_card(model_file, JUNCTION_MODEL)
    known = {"sw_pw_dnw_cj": process_cj.value, "sw_func_pw_dnw_cj": func.value}
    read = {name: _read(model_file, card, name, known) for name in
            ("cj", "cjsw", "mj", "mjsw", "pb", "php", "cta", "ctp", "tpb", "tphp", "tref")}
    if card.get("tlevc", "").strip() != "1":
        raise KitError(f"{model_file}: {JUNCTION_MODEL} is not tlevc = 1, which the temperature scaling here assumes")
    return Junction(**read, process_cj=process_cj)


# MIM CAPACITOR
@dataclasses.dataclass(frozen=True)
class Mim:
    ca: Value   # F/um2
    dw: Value   # m, added to each drawn side

    def capacitance(self, w, l):
        grow = self.dw.value * 1e6
        return self.ca.value * (w + grow) * (l + grow)

    def values(self):
        return [self.ca, self.dw]


def mim(passives, kit="sky130A"):
    path = models_folder(kit) / f"parameters_cap_{passives}.spice"
    table = parameters(path)
    return Mim(_read(path, table, "sw_cap_mim_ca"), _read(path, table, "sw_cap_mim_dw"))


# PROCESS SECTIONS: THE SHIFT OF EACH DEVICE
# The devices of the shifter and its switch, and the switches of a process section that move them
FETS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8", "pfet_01v8")
FET_SHIFTS = ("vth0", "u0", "vsat")


def shifts(process, kit="sky130A", devices=FETS):
    """What the kit's section of the process does to each device, at full corner shift: the threshold switch sw_vth0
    (V, added to delvto, so that a negative one lowers an NMOS threshold and deepens a PMOS one) and the mobility and
    saturation velocity switches sw_u0 and sw_vsat (factors): {device: {switch: Value}}."""
    path = models_folder(kit) / f"parameters_fet_{process}.spice"
    table = parameters(path)
    return {device: {name: _read(path, table, f"sw_{name}_sky130_fd_pr__{device}") for name in FET_SHIFTS}
            for device in devices}
