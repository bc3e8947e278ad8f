"""`signoff sim` run from the project's root, and what it leaves in spec/values.csv: a value of each row at each point
that it ran."""
import math
import os
import re
import subprocess
from pathlib import Path

from . import ROOT


class ValuesError(Exception):
    pass


def read(path, netlist=None):
    """spec/values.csv of a signoff sim run, as {row: {where: value}}; where a netlist is named ("layout" for the
    extracted one, "schematic"), every value must have been taken on it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror or error}") from None
    lines = text.splitlines()
    header = [word.strip() for word in lines[0].split(",")] if lines else []
    if header[:3] != ["row", "where", "value"]:
        raise ValuesError(f"{path}: no header 'row,where,value,...'")
    if netlist is not None and "netlist" not in header:
        raise ValuesError(f"{path}: no column 'netlist'")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        try:
            value = float(words[2])
        except (IndexError, ValueError):
            raise ValuesError(f"{path}, line {number}: cannot read {line!r}") from None
        if not words[0] or not words[1] or not math.isfinite(value):
            raise ValuesError(f"{path}, line {number}: cannot read {line!r}")
        if netlist is not None and (len(words) != len(header) or words[header.index("netlist")].strip() != netlist):
            raise ValuesError(f"{path}, line {number}: not taken on the {netlist} netlist: {line!r}")
        found.setdefault(words[0], {})[words[1]] = value
    return found


def run(command, out, what):
    """A signoff sim command, whose --out folder is out, run from the project's root, with what it printed kept in
    out's name with .log beside it: (exit code, stdout, stderr, log). Fails where the command is not on PATH."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ValuesError(f"{command[0]} is not on PATH, so {what} cannot run") from None
    log.write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr, log


UNMET = re.compile(r"^row \S+, (?!met\b|measured\b)")


def checked(command, out, what, codes=(0,)):
    """run(), failing where the command exits with a code outside those given, with the lines that it printed of each
    row it did not find met, or the end of what it wrote to stderr: (exit code, stdout)."""
    code, stdout, stderr, log = run(command, out, what)
    if code not in codes:
        said = [line for line in stdout.splitlines() if UNMET.match(line)]
        raise ValuesError(f"`{' '.join(command)}` exited with {code} (see {log}): "
                          + ("; ".join(said) or stderr.strip()[-300:] or "it printed no reason"))
    return code, stdout


def cores():
    """The cores that a signoff sim run takes: all but one, so that the machine stays usable."""
    return max(1, (os.cpu_count() or 2) - 1)
