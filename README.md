# HIPNEL

HIPNEL sizes, draws and signs off a bootstrapped negative level shifter on SKY130. The shifter turns IN, which
swings from VSS to VDD (1.5 V), into OUT, which swings from VNN (-3.3 V) to VSS, and holds OUT at VSS in standby
when the charge pump stops and VNN collapses. Two bootstrapping switches drive the gates of the stage pull-ups
about VDD below VSS, so the pull-ups win against the cross-coupled pull-downs at low VDD. IN must come from a logic
gate of the VDD domain and hold each level for at least 50 ns, as in the benches, which drive it with 100 ps edges.
At ss_cold a shorter IN pulse or a slower IN edge can leave a switch's boost capacitor short of charge when its edge
comes, and OUT then stays at the wrong rail, drawing far more than the static current from VNN, until IN next holds
a level that long. A 4:1 mux in the VNN domain, driven by four shifters, follows.

The package writes the schematics from Jinja2 templates and a device table, runs ngspice on the kit's models,
writes Magic Tcl for the layouts, and hands the result to `signoff`.

## Status

| Cell | Schematic | Layout | Sign-off |
|---|---|---|---|
| `hipnel_bootsw` (bootstrapping switch) | `cells/hipnel_bootsw.spice` | Magic from `floorplans/hipnel_bootsw.toml`, `lef/hipnel_bootsw.lef` | drc, lvs, pex, lef, `boot_low`, `boot_prediction` |
| `hipnel_nls` (shifter) | `cells/hipnel_nls.spice`, sizes refined (`design/refinement_report.txt`) | Magic from `floorplans/hipnel_nls.toml`, two switches placed mirrored, `lef/hipnel_nls.lef` | drc, lvs, pex with wire resistance, lef, and every row of the shifter after extraction, at the three corners and the kept crossings |
| `hipnel_mux4` (mux) | not yet | not yet | open |

Every item not met yet is listed in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs what it needs (a virtual environment in `.venv`
with the Python packages of `pyproject.toml`, and for `make test` the Debian package `faketime`, whose libfaketime
runs a test's Magic on a frozen clock, through `apt-get` where `dpkg` does not list it, which needs root):

    make          # netlists and layouts from the committed sizes, then signoff run signoff/hipnel.toml
    make test     # the project's tests, after signoff extract of both layouts into build/extracted/

Every generated view is built under `build/`, with the same relative path as its committed copy. `make netlists`
(`hipnel netlist`) writes the schematics to `build/cells/` and the bootstrap and standby benches to `build/benches/`,
and `make layout` writes the GDS and the LEF of each cell to `build/gds/` and `build/lef/`, the switch before the
shifter that places it. The sign-off simulates and compares
only the built views. The copies in `cells/`, `benches/` and `lef/` are committed for readers without a build, and
only `make views` renews them. It builds the views and copies each over its committed copy. The `rebuilt` check of the
sign-off fails where a committed copy differs from the view just built, so a change to the table or a template is
committed together with the copies that `make views` writes.

Each layout is drawn from its floorplan in `floorplans/`, a TOML file of data. A floorplan places the schematic's
devices in rows, one row to a well: an island in deep n-well (`island`, with its n-well ring on the net that `ring` names and its p-tap ring; the switch's deep n-well is on VSS, the shifter's on VDD, and the first cut reads Cppw at the switch's bias), a 1.8 V
or 5 V n-well (`nwell`, `nwell5`) or the substrate (`substrate`), each with its tap (a ring, a strip or a guard ring
from the kit's generator). Every well routes to one named channel of metal2 tracks, in the order that the floorplan gives.
Each terminal climbs to its net's track on metal1, and a strip takes the terminals on its own net. The floorplan also
names the pins on the left and right cell edges, the instances of built cells with their orientation (`N`, `FN`, `S`,
`FS`), the drops that take an instance's pin out of its edge and down on metal3 to a track, the nets whose routes must
be equal in length, and the boost capacitor with the stack that climbs from its top plate's track to metal4.
A device entry written `{name = "cn2", optional = true}` holds a place for a device that the table may leave out,
and a well whose devices are all such and absent is not drawn. `hipnel.placer` realises any floorplan and refuses one that does not fit, naming the part: two wells closer than the
kit's spacing, wires of two nets closer than 0.14 um, an island too small for its row, a device without a well, a well
without a tap, an instance inside another's halo. The devices, their sizes and their nets come from the cell's
schematic. Multi-finger devices are drawn with a riser on every contact column and every gate; 1.8 V devices of
several fingers shorter than 0.26 um are refused, because the kit's generator then puts the poly contacts on both
sides of the row.

Each built cell records its halo in `lef/{cell}.halo.toml`: for the bottom plates on metal3 (1.2 um), the deep
n-well (6.3 um) and the n-well (4.1 um), the spacing that a neighbour's shapes must keep from each edge. The placer
holds every instance to the halos of the others and of the cell's own wells, and the LEF blocks metal5 over Cboost.

The sizing runs in two steps, neither part of the default build. `make size` writes the first cut,
`design/first_cut.toml` (the stage pull-up from the drive ratio, Cboost from equation (1)). `make refine` (`hipnel
refine`, in `hipnel/rounds.py` and `hipnel/refine.py`) refines the committed device table in rounds, at most three
(`make refine ROUNDS=1` runs one), each in its own folder `build/refine/roundN/`:

1. `signoff extract` of both cells' layouts (the committed ones for the first round), and the crossing sweep of
   `hipnel crossings` on those layouts, whose worst crossing at 1.3 V becomes a corner of the loop.
2. The loop: COBYQA from `scipy.optimize` over at most 100 candidate points, minimising the energy per cycle at tt
   while every bound of the loop holds, at the three corners and that crossing, one worker per corner with two ngspice
   processes whose sizes move with `alterparam` and `reset`. The loop's netlist is the extraction's view of the
   shifter: the schematic made flat under the extraction's net names (`hipnel/flat.py`), with every capacitor of the
   extraction between the two nets that it joins (the `NET__*` pieces of a net merged into it), and every transistor
   carrying its drain and source areas and perimeters from its finger geometry. A capacitor on a net that the loop's
   netlist lacks, or a net whose carried capacitance differs from the extraction's by more than 1%, stops the round and
   names the net. Each candidate runs the transient bench, the settling run of the static bench, the 1.3 V point at
   ss_cold and the power-up bench (`benches/powerup.sp`: VDD ramped from 0 V over 3 us, IN low and high, the highest
   level of each switch's N1 over VSS).
3. The chosen sizes (or, where no candidate held every bound, the nearest) are drawn and extracted in the round's
   folder, and checked after extraction by `signoff sim` with `-D views=... -D table=...`: the levels, standby,
   static, stress, bootstrap, transient and power-up benches with the 40 mismatch samples, then the transient bench
   at 1.3 V at ss_cold and at the crossing.

The rounds stop once a round's rows after extraction hold with the design margins of the architecture's section
"Sizing" (`junction_forward` at most 0.27 V at every corner and crossing, the slowest of the 40 samples at 1.3 V at most
8.5 ns, the slower edge at the worst crossing at 1.3 V at most 9.0 ns, energy at most 7.2 pJ at every corner), the
crossings judged by the sweep of the next round's first step. `build/refine/report.txt` gives each round's sweep, the
loop's points and wall time, the loop's figures beside the extraction's and the `signoff sim` commands. The last round
whose check found every row met has its table written over `design/hipnel_nls.toml` and the report over
`design/refinement_report.txt`, and `make refine` then runs `make views`, `make report` and `make hold` on it; where no
round did, the command fails and nothing in `design/` changes. `make report` rewrites `design/bootstrap_report.txt`
(equation (1) and the stage's drive ratio at every corner), and `make hold` rewrites `design/standby_hold.txt` (the
largest resistance through which the stopped pump may hold VNN). The committed device table is round 1's of the run that
`design/refinement_report.txt` records; that run was stopped during round 2's sweep, so the report is composed from
the run's files rather than written by `hipnel refine`, and says so. `doc/junction_trials.md` records the trials that
set the run's start (the switch's deep n-well on VSS, short first inverters, tracks apart, the third PMOS and N2's
load).

`make crossings` (not part of the default build, and not run in CI) sweeps the corner crossings of the extracted
shifter: every process at -40 C and 125 C, each with low and with high passives, at VDD 1.5 V and 1.3 V, the 40
corners of `signoff/crossings.toml` (generated by `hipnel crossings config`, which holds the specification of
`signoff/hipnel.toml` and adds them). `hipnel crossings sweep` runs `signoff sim` on the transient and levels benches
at all 40 and on the stress bench at the 20 at 1.5 V, with `-j` of all cores but one, and writes `doc/crossings.md`
from the `spec/values.csv` files that it leaves: each crossing's figures, its margin to each row's limit and the kit's
shifts of its process, headed by the crossings that fail or come within 10% of a limit, worst first. Each failing
crossing has a row `build:study:corner_crossings:NAME` in `signoff/pending` until it is mended. Of the crossings at
1.5 V that come within 10% of a limit, each row's worst is to be kept as a corner of `signoff/hipnel.toml`, merged
into as few corners as possible, so that every row runs there in CI. `ff_m40_caph` is kept; fs at 125 C with high
passives is not yet, because the bootstrap bench's post script gives no `boot_low` there (the comment in
`signoff/hipnel.toml` says why). Crossings at 1.3 V are not kept as corners, because every row would then run at
1.3 V, where `boot_low` is not specified. Each simulating
fault aims at a row of its own that holds its specification row's limit at the one corner where the fault misses it
furthest, so that a kept corner adds no fault runs.

Every `hipnel` command takes `--table` (the device table, `design/hipnel_nls.toml` unless given) before or after the
command's name.

`make` runs `signoff run signoff/hipnel.toml` after building the views. The benches' scripts run as
`.venv/bin/python`, so `signoff run signoff/hipnel.toml` typed by hand works too, from the project's root, once `make`
or `make install` has made `.venv`; a `python3` without numpy, scipy and spicelib would not run them.
`bash .ci/run` is the CI job.

## Tools

The project needs these on the machine, where they are not installed by the commands above:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is listed in `signoff/pending`.
- ngspice 45, Magic 8.3, netgen and KLayout, and the SKY130 kit at `$PDK_ROOT/sky130A`. `PDK_ROOT` must be set to
  the folder that holds `sky130A` (`/opt/pdk` on our machines, which `.ci/run` takes when it is unset): the layout
  build reads Magic's `sky130A.magicrc` from there, and the benches the kit's models.
- Python 3.11 with `venv`, GNU make and patch (Debian packages `python3.11`, `python3.11-venv`, `make`, `patch`).

The Python packages are numpy, scipy, sympy, jinja2, spicelib and pytest, all taken from PyPI as named.

## Layout of the repository

| Path | Contents |
|---|---|
| `hipnel/` | the package: `kit` (kit parameters), `bootstrap` (equation (1)), `sizing` (the first cut), `refine` (the refinement), `crossings` (the corner-crossing sweep and its document), `values` (what `signoff sim` leaves in `spec/values.csv`), `flat` (the loop's netlist with the extraction's capacitors), `rounds` (the refinement in rounds), `spice`, `standby` (the standby sequence and the hold run), `operating` (the held states), `measure` and `stress` (the benches' own measurements), `geometry` and `placer` (the floorplans realised), `layout` (the Magic run and the built cell's pins and halo), `cli` |
| `floorplans/` | the floorplan of each laid-out cell |
| `templates/` | Jinja2 templates of the schematics, the bench and the Magic scripts |
| `design/` | the first cut, the device table, the refinement report, the bootstrap report and the standby hold report, all generated |
| `cells/` | committed copies of the generated schematics |
| `benches/` | the bench decks (committed copies of the generated `bootstrap.sp` and `standby.sp`, the others hand-written), their post scripts and the commands of the static and stress benches |
| `lef/` | committed copies of the LEF views written by Magic and of each cell's halo |
| `build/` | the built views, the layouts and the runs, never committed |
| `signoff/` | the sign-off configuration, the configuration of the corner crossings (generated), the locked specification and the pending list |
| `tests/` | pytest, with `cases/` (own inputs, among them the floorplans of the placer's tests) and `faults/` (planted faults, most written by `faults/write_patches.py`) |
| `doc/` | the design review and the corner crossings of the extracted shifter (generated by `make crossings`) |
