# HIPNEL

HIPNEL sizes, draws and signs off a bootstrapped negative level shifter on SKY130. The shifter turns IN, which
swings from VSS to VDD (1.5 V), into OUT, which swings from VNN (-3.3 V) to VSS, and holds OUT at VSS in standby
when the charge pump stops and VNN collapses. Two bootstrapping switches drive the gates of the stage pull-ups
about VDD below VSS, so the pull-ups win against the cross-coupled pull-downs at low VDD. A 4:1 mux in the VNN
domain, driven by four shifters, follows.

The package writes the schematics from Jinja2 templates and a device table, runs ngspice on the kit's models,
writes Magic Tcl for the layouts, and hands the result to `signoff`.

## Status

| Cell | Schematic | Layout | Sign-off |
|---|---|---|---|
| `hipnel_bootsw` (bootstrapping switch) | `cells/hipnel_bootsw.spice` | Magic, `lef/hipnel_bootsw.lef` | drc, lvs, pex, lef, `boot_low`, `boot_prediction` |
| `hipnel_nls` (shifter) | `cells/hipnel_nls.spice` | not yet | `levels`, `transient`, `static`, `standby`, `stress` on the schematic |
| `hipnel_mux4` (mux) | not yet | not yet | open |

Every item not met yet is listed in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs what it needs (a virtual environment in `.venv`
with the Python packages of `pyproject.toml`):

    make          # netlists and layouts from the committed sizes, then signoff run signoff/hipnel.toml
    make test     # the project's tests

Other targets: `make size` sizes the stage pull-up and the switch's Cboost again and rewrites
`design/hipnel_nls.toml` and the netlists, `make report` rewrites `design/bootstrap_report.txt` (equation (1) and
the stage's drive ratio at every corner), `make hold` rewrites `design/standby_hold.txt` (the largest resistance
through which the stopped pump may hold VNN), `make netlists` and `make layout` build the views alone.
`bash .ci/run` is the CI job.

## Tools

The project needs these on the machine, where they are not installed by the commands above:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is listed in `signoff/pending`.
- ngspice 45, Magic 8.3, netgen and KLayout, and the SKY130 kit at `$PDK_ROOT/sky130A`.
- Python 3.11 with `venv`, GNU make and patch (Debian packages `python3.11`, `python3.11-venv`, `make`, `patch`).

The Python packages are numpy, scipy, sympy, jinja2, spicelib and pytest, all taken from PyPI as named.

## Layout of the repository

| Path | Contents |
|---|---|
| `hipnel/` | the package: `kit` (kit parameters), `bootstrap` (equation (1)), `sizing`, `spice`, `standby` (the standby sequence and the hold run), `operating` (the held states), `measure` and `stress` (the benches' own measurements), `layout`, `cli` |
| `templates/` | Jinja2 templates of the schematics, the bench and the Magic scripts |
| `design/` | the device table, the bootstrap report and the standby hold report, all generated |
| `cells/` | generated schematics |
| `benches/` | the bench decks (`bootstrap.sp` and `standby.sp` generated, the others hand-written), their post scripts and the commands of the static and stress benches |
| `lef/` | LEF views written by Magic |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted faults, most written by `faults/write_patches.py`) |
| `doc/` | the design review |
