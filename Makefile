PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= $(firstword $(wildcard build/venv/bin/python) python3)
PYLIB := build/pylib
# pytest workers, one a core of the CI machine; each test file stays in one worker, so a file's fixtures run once
TEST_JOBS ?= 2
CELLS := diff_pair_small diff_pair_large mirror_small mirror_large cap_array_small cap_array_large res_string_small res_string_large guard_ring_small guard_ring_large power_switch
RING_CELLS := guard_ring_small guard_ring_large

comma := ,
empty :=
space := $(empty) $(empty)
# every KLayout and sign-off run gets a TMPDIR of its own under build/tmp
WITH_TMPDIR := $(CURDIR)/scripts/with_tmpdir.sh
KLAYOUT := KLAYOUT_PYTHONPATH=$(CURDIR)/$(PYLIB) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
    $(WITH_TMPDIR) klayout klayout -zz

LIBRARY := $(wildcard legrid/*.py legrid/primitives/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup layout netlist check test signoff clean

all: layout netlist

setup: $(PYLIB)/.installed

# KLayout runs the system Python, and the laygo2 wheel does not declare matplotlib
$(PYLIB)/.installed:
	/usr/bin/python3 -m pip install --quiet --disable-pip-version-check --target $(PYLIB) laygo2==0.6.9 matplotlib
	touch $@

layout: $(GDS) build/gds/ldo.gds

netlist: $(NETLISTS)

# one KLayout run writes every cell
$(GDS) &: $(PYLIB)/.installed layout/build.py $(LIBRARY) Makefile
	$(KLAYOUT) -rd cell_list=$(subst $(space),$(comma),$(CELLS)) -rd out=build/gds -r layout/build.py

# the regulator's top cell, from the blocks that the generators draw
build/gds/ldo.gds: $(PYLIB)/.installed layout/build.py layout/ldo.py $(LIBRARY) Makefile
	$(KLAYOUT) -rd top_list=ldo -rd out=build/gds -r layout/build.py

$(NETLISTS) &: scripts/netlist.py $(LIBRARY) Makefile
	$(PYTHON) scripts/netlist.py --out build/netlist $(CELLS)

# own layout checks on every generated cell
check: layout
	@mkdir -p build/checks
	@rm -f build/checks/batch.txt
	@for cell in $(CELLS) ldo; do \
	    echo "build/gds/$$cell.gds $$cell build/checks/$$cell.txt" >> build/checks/batch.txt; \
	done
	@status=0; $(KLAYOUT) -rd batch=build/checks/batch.txt -rd rings=tests/cases/guard_rings.toml \
	    -r legrid/checks/run.py || status=1; \
	for cell in $(RING_CELLS); do \
	    $(KLAYOUT) -rd gds=build/gds/$$cell.gds -rd cell=$$cell -rd well=W -rd substrate=B \
	        -r legrid/checks/ring_ports.py || status=1; \
	done; exit $$status

test: all check
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadfile tests
	$(MAKE) --no-print-directory signoff

# both sign-off runs start together; each log is printed whole when both are done
signoff: all
	@mkdir -p build
	@$(WITH_TMPDIR) signoff-primitives signoff run signoff/primitives.toml > build/signoff-primitives.txt 2>&1 & \
	primitives=$$!; \
	$(WITH_TMPDIR) signoff-ldo signoff run signoff/ldo.toml > build/signoff-ldo.txt 2>&1; ldo=$$?; \
	wait $$primitives; primitives=$$?; \
	cat build/signoff-primitives.txt build/signoff-ldo.txt; \
	test $$primitives -eq 0 -a $$ldo -eq 0

clean:
	rm -rf build

# one MOS or capacitor array from a JSON spec, with the ring table that its own checks need
.PHONY: cell
cell: setup
	@test -n "$(SPEC)" -a -n "$(RINGS)" || { echo "make cell: SPEC=FILE and RINGS=FILE are required" >&2; exit 1; }
	$(KLAYOUT) -rd spec=$(SPEC) -rd out=build/gds -r layout/build.py
	$(PYTHON) scripts/netlist.py --out build/netlist --spec $(SPEC)
	@mkdir -p build/checks
	name=$$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["name"])' $(SPEC)) && \
	$(KLAYOUT) -rd gds=build/gds/$$name.gds -rd cell=$$name -rd out=build/checks/$$name.txt \
	    -rd rings=$(RINGS) -r legrid/checks/run.py
