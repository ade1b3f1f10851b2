# ------------------------------------------------------------------------------
# Makefile    navolt library build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON     ?= python3
VENV       := .venv
NAVOLT     := $(VENV)/bin/python -m navolt
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/sky130A
LIBRARY    := sky130_fd_sc_hd
MAGICRC    := $(KIT)/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(KIT)/libs.ref/$(LIBRARY)/mag

CELL_LIST  = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("cells/cells.toml", "rb"))["$(1)"]))')
EXTRACTED  := $(call CELL_LIST,extracted)
CELLS      := $(call CELL_LIST,characterised)
$(if $(EXTRACTED),,$(error cells/cells.toml gave no extracted cell, with $(PYTHON)))
$(if $(CELLS),,$(error cells/cells.toml gave no characterised cell, with $(PYTHON)))

NETLISTS   := $(EXTRACTED:%=build/extracted/$(LIBRARY)__%.spice)
SAMPLE     := build/sample/buf_8.lib
FULL       := $(CELLS:%=build/lib/full/tt/%.lib)
TABLES     := build/devices/tables.done
FULL_RUN   := build/signoff/navolt-full
MODELS     := $(shell find $(KIT)/libs.tech/combined $(KIT)/libs.ref/sky130_fd_pr/spice -name '*.spice' 2>/dev/null)

export PDK_ROOT
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

# run a command and print its wall time, for the step times of CI
define timed
@start=$$(date +%s); $(1); status=$$?; \
    echo "make: $(2) $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: lib test extract tables check-devices check-grid check-energy stage-bench playback path skew unit signoff renew-arcs bench sample path-layout clean
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# navolt itself is run from the source tree with python -m, so that a patched copy of
# the project runs its own code
$(VENV)/done: pyproject.toml
	@echo "make: python environment"
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; print("\n".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))' \
	    | xargs $(VENV)/bin/python -m pip install --quiet
	touch $@

# ------------------------------------------------------------------------------
# Extraction, one cell a file
# ------------------------------------------------------------------------------
extract: $(NETLISTS)

build/extracted/$(LIBRARY)__%.spice: cells/extract.tcl
	mkdir -p build/extract/$* build/extracted
	cd build/extract/$* && NAVOLT_CELL=$(LIBRARY)__$* NAVOLT_OUTPUT=$(CURDIR)/$@ \
	    NAVOLT_LAYOUTS=$(LAYOUTS) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/cells/extract.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
tables: $(TABLES)

$(TABLES): $(VENV)/done $(NETLISTS) decks/device_sweep.sp navolt/devices/tables.py $(MODELS)
	$(call timed,$(NAVOLT) tabulate,device tables)
	touch $@

# ------------------------------------------------------------------------------
# Characterisation and Liberty
# ------------------------------------------------------------------------------
lib: build/navolt_tt.lib

build/lib/full/tt/%.lib: $(TABLES) cells/grids/%.toml signoff/pending decks/leakage_op.sp $(wildcard navolt/*.py navolt/*/*.py)
	$(call timed,$(NAVOLT) characterise $*,characterise $*)

build/navolt_tt.lib: $(FULL)
	$(NAVOLT) merge $@ $(wildcard $(CELLS:%=build/lib/tt/%.lib))

# the committed sample is buf_8 on three slews and three loads; signoff compares it with this
sample: $(SAMPLE)
	cp $(SAMPLE) samples/buf_8.lib

$(SAMPLE): $(TABLES) samples/buf_8.toml decks/leakage_op.sp $(wildcard navolt/*.py navolt/*/*.py)
	$(NAVOLT) characterise buf_8 --grid samples/buf_8.toml --sample $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: lib unit check-devices check-grid check-energy stage-bench playback path skew signoff renew-arcs map

unit: $(VENV)/done $(NETLISTS) $(TABLES)
	$(call timed,$(VENV)/bin/python -m pytest -q tests,unit tests)

check-devices: $(TABLES)
	$(call timed,$(NAVOLT) check-devices,check-devices)

check-grid: lib
	$(call timed,$(NAVOLT) check-grid $(FULL),check-grid)

check-energy: lib
	$(call timed,$(NAVOLT) check-energy $(FULL),check-energy)

stage-bench: $(TABLES)
	$(call timed,$(NAVOLT) stage-bench,stage bench)

playback: lib
	$(call timed,$(NAVOLT) playback,playback)

# the six-cell chain on its committed layout, timed by navolt, ngspice and OpenSTA
path: lib
	$(call timed,$(NAVOLT) path tests/cases/path/chain.toml --spef tests/cases/path/chain.spef --check,path)

# a221oi_1 with two inputs switching together, 272 skew points against ngspice
skew: lib
	$(call timed,$(NAVOLT) skew,skew curves)

signoff: lib $(SAMPLE)
	$(call timed,signoff run signoff/navolt.toml,signoff run)

# every arc of build/lib/full/tt judged by signoff, and the arc rows renewed from it.
# The run gets its own --out, because signoff empties its folder on every run and a
# name from [vars] can't hold the slash of full/tt. signoff fails the run while a
# listed arc still misses, so exit 1 goes on to renew-arcs, and exit 2 stops here.
renew-arcs: lib
	$(call timed,signoff run signoff/navolt.toml -D library=full/tt --only arcs --out $(FULL_RUN) || test $$? -eq 1,full-library arcs run)
	$(call timed,$(NAVOLT) renew-arcs $(FULL_RUN)/report.json,renew-arcs)

bench: $(TABLES)
	$(NAVOLT) bench

# the adder of tests/cases/map mapped onto the library by Yosys and proven equal
.PHONY: map
map: build/navolt_tt.lib
	$(call timed,$(NAVOLT) map,map)

# ------------------------------------------------------------------------------
# Layout of the path
# ------------------------------------------------------------------------------
# The routed chain of tests/cases/path is committed, and neither make test nor CI
# runs this. The Liberty only links the netlist, so it is not rebuilt here.
FLOW_HOME   ?= /opt/orfs/flow
PATH_LAYOUT := build/path-layout

path-layout:
	test -s build/navolt_tt.lib
	mkdir -p $(PATH_LAYOUT)
	$(call timed,FLOW_HOME=$(FLOW_HOME) LIBERTY=build/navolt_tt.lib openroad -exit -no_init \
	    -log $(PATH_LAYOUT)/path_layout.log sta/path_layout.tcl > /dev/null \
	    || { tail -20 $(PATH_LAYOUT)/path_layout.log; exit 1; },path layout)
	grep 'Number of violations' $(PATH_LAYOUT)/path_layout.log | tail -1 | grep -q ' = 0\.'
	test -s tests/cases/path/chain.spef
	test -s tests/cases/path/chain.def

clean:
	rm -rf build
