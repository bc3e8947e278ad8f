PYTHON ?= python3.11
VENV := $(abspath .venv)
export PATH := $(VENV)/bin:$(PATH)

CONFIG := signoff/hipnel.toml
TABLE := design/hipnel_nls.toml
LAYOUTS := build/gds/hipnel_bootsw.gds build/gds/hipnel_nls.gds
SOURCES := $(wildcard hipnel/*.py)
# All cores but one, for signoff
JOBS := $(shell n=$$(nproc); echo $$(( n > 1 ? n - 1 : 1 )))
VIEWS := cells/hipnel_bootsw.spice cells/hipnel_nls.spice benches/bootstrap.sp benches/standby.sp \
	lef/hipnel_bootsw.lef lef/hipnel_bootsw.halo.toml lef/hipnel_nls.lef lef/hipnel_nls.halo.toml signoff/crossings.toml

.PHONY: all install debian netlists layout extract views size refine report hold crossings test test-v1 signoff clean

all: signoff

# SET-UP
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

install: $(VENV)/installed

# The Debian packages that the tests use beyond the machine's tools: libfaketime for the frozen-clock build
DEBIAN := faketime
debian:
	dpkg -s $(DEBIAN) >/dev/null 2>&1 || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $(DEBIAN); }

# VIEWS FROM THE DEVICE TABLE
netlists: install
	hipnel netlist
	hipnel crossings config --output build/signoff/crossings.toml

layout: $(LAYOUTS)

$(LAYOUTS) &: $(TABLE) $(SOURCES) $(wildcard floorplans/*.toml) $(wildcard templates/magic/*) | install
	hipnel layout

# Every generated view is built under build/, and only this target copies it over its committed copy.
views: netlists layout
	for view in $(VIEWS); do cp build/$$view $$view; done

# SIZING (not part of the default build): the first cut, then the refinement from it into the device table, and
# the views and reports that follow from the table
size: install
	hipnel size

# The extracted netlists of the built layouts, which the refinement's loop and its tests read
EXTRACTED := build/extracted/hipnel_bootsw.spice build/extracted/hipnel_nls.spice
extract: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUTS) $(CONFIG)
	signoff extract $(CONFIG) hipnel_bootsw hipnel_nls --out build/extract

# The refinement in rounds (hipnel/rounds.py), from the built views of the device table: at most ROUNDS rounds of the
# crossing sweep, the loop, the layout, the extraction and the check after extraction, each in build/refine/roundN/.
# Where a round's check finds every row met, its table is written over the device table and the views and reports
# follow it.
ROUNDS := 3
refine: netlists layout
	hipnel refine --rounds $(ROUNDS) -j $(JOBS)
	$(MAKE) views report hold

report: install
	hipnel report --output design/bootstrap_report.txt

hold: install
	hipnel hold --output design/standby_hold.txt

# THE CORNER CROSSINGS (not part of the default build): the transient and levels benches at the 40 crossings of
# signoff/crossings.toml and the stress bench at the 20 at 1.5 V, on the extracted shifter, through signoff sim on all
# cores but one, and doc/crossings.md from the spec/values.csv that it leaves

crossings: netlists layout
	hipnel crossings sweep -j $(JOBS)

# CHECKS
test: debian netlists layout extract
	python3 -m pytest -q

test-v1: install
	python3 -m pytest -q tests/test_v1.py

signoff: netlists layout
	signoff run $(CONFIG)

clean:
	rm -rf build
