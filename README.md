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
| `hipnel_nls` (shifter) | `cells/hipnel_nls.spice`, sizes refined (`design/refinement_report.txt`) | not yet | `levels`, `transient`, `static`, `standby`, `stress` on the schematic |
| `hipnel_mux4` (mux) | not yet | not yet | open |

Every item not met yet is listed in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs what it needs (a virtual environment in `.venv`
with the Python packages of `pyproject.toml`):

    make          # netlists and layouts from the committed sizes, then signoff run signoff/hipnel.toml
    make test     # the project's tests

The sizing runs in two steps, neither part of the default build. `make size` writes the first cut,
`design/first_cut.toml` (the stage pull-up from the drive ratio, Cboost from equation (1)). `make refine` starts
from it and runs `hipnel refine`: COBYQA from `scipy.optimize` over ngspice runs of the schematic benches at the three
corners, one ngspice process per corner whose sizes move with `alterparam` and `reset`, at most 60 candidate points,
minimising the energy per cycle at tt while every row holds with the design margins. It writes the device table
`design/hipnel_nls.toml` and `design/refinement_report.txt`, then remakes the netlists, the layout, the LEF, the
bootstrap report and the standby hold report from the table. `make report` rewrites `design/bootstrap_report.txt`
(equation (1) and the stage's drive ratio at every corner), `make hold` rewrites `design/standby_hold.txt` (the
largest resistance through which the stopped pump may hold VNN), `make netlists` and `make layout` build the views
alone.

`make` runs `signoff run signoff/hipnel.toml` after building the views. The benches' scripts run as
`.venv/bin/python`, so `signoff run signoff/hipnel.toml` typed by hand works too, from the project's root, once `make`
or `make install` has made `.venv`; a `python3` without numpy, scipy and spicelib would not run them.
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
| `hipnel/` | the package: `kit` (kit parameters), `bootstrap` (equation (1)), `sizing` (the first cut), `refine` (the refinement), `spice`, `standby` (the standby sequence and the hold run), `operating` (the held states), `measure` and `stress` (the benches' own measurements), `layout`, `cli` |
| `templates/` | Jinja2 templates of the schematics, the bench and the Magic scripts |
| `design/` | the first cut, the device table, the refinement report, the bootstrap report and the standby hold report, all generated |
| `cells/` | generated schematics |
| `benches/` | the bench decks (`bootstrap.sp` and `standby.sp` generated, the others hand-written), their post scripts and the commands of the static and stress benches |
| `lef/` | LEF views written by Magic |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted faults, most written by `faults/write_patches.py`) |
| `doc/` | the design review |
