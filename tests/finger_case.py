"""The placer's multi-finger inverter of tests/cases, drawn and then read by Magic, for the tests that need it."""
import subprocess

from hipnel import ROOT, layout

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "finger_test.spice"


def drawn_and_run(tmp_path, commands):
    """The inverter drawn in tmp_path/build, then Magic run on it with the Tcl commands after loading it: the
    finished process."""
    out = tmp_path / "build"
    layout.build("finger_test", table=CASES / "finger_table.toml", out=out, floorplans=CASES / "floorplans",
                 netlist=NETLIST.read_text())
    script = tmp_path / "run.tcl"
    script.write_text("load finger_test\nselect top cell\n" + commands + "quit -noprompt\n")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(layout.magicrc()), str(script)],
                          cwd=out / "mag", capture_output=True, text=True, stdin=subprocess.DEVNULL)
