PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
ALTOGM := $(BIN)/altogm
RECORD := design/gm_cell.toml
BUILT_RECORD := build/design/gm_cell.toml
RUN := PYTHONPATH=$(CURDIR) $(BIN)/python -m altogm.cli
STRUCTURE := body          # the chosen design point (doc/window.md)
ATTEMPTS := letter regulated body cascode
JOBS :=                        # ngspice runs side by side in `make agree` (empty: every core) and `make generator` (empty: 1)
SOURCES := $(wildcard altogm/*.py altogm/layout/*.py altogm/templates/*.j2)

.PHONY: all venv tables plots record netlist schematic layout predict attempt attempts agree generator test signoff check clean

all: build/tables/.built $(BUILT_RECORD) build/netlist/transconductor.spice build/xschem/transconductor.sch \
	build/gds/transconductor.gds

$(BIN)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

venv: $(BIN)/.installed

# DEVICE TABLES
build/tables/.built: altogm/devices.py altogm/kit.py | venv
	$(ALTOGM) tables --out build/tables --floor
	touch $@

tables: build/tables/.built

plots: build/tables/.built
	$(ALTOGM) tables --out build/tables --plot --record $(RECORD)

# DESIGN RECORD
# Sizing writes build/design/gm_cell.toml from the tables; `make record` renews
# the committed design/gm_cell.toml, which the netlists, schematics and layout
# are built from and which signoff's rebuilt check holds to the built one.
$(BUILT_RECORD): build/tables/.built $(SOURCES) | venv
	$(ALTOGM) size --structure $(strip $(STRUCTURE)) --tables build/tables --out $@

record: $(BUILT_RECORD)
	cp $(BUILT_RECORD) $(RECORD)

# NETLISTS
# The build writes under build/; `make netlist` renews the committed copy,
# which signoff's rebuilt check holds to the built one.
build/netlist/transconductor.spice: $(RECORD) $(SOURCES) | venv
	$(ALTOGM) netlist --record $(RECORD) --out build/netlist

netlist: build/netlist/transconductor.spice
	cp build/netlist/transconductor.spice netlist/transconductor.spice

# SCHEMATICS
# One run writes the schematic and its symbol; `make schematic` renews the
# committed copies in xschem/.
build/xschem/transconductor.sch build/xschem/transconductor.sym &: $(RECORD) $(SOURCES) | venv
	$(ALTOGM) schematic --record $(RECORD) --out build/xschem

schematic: build/xschem/transconductor.sch build/xschem/transconductor.sym
	mkdir -p xschem
	cp build/xschem/transconductor.sch build/xschem/transconductor.sym xschem/

# LAYOUT
build/gds/transconductor.gds: $(RECORD) $(SOURCES) | venv
	$(ALTOGM) layout --record $(RECORD) --out build/gds --png build/plots/transconductor.png

layout: build/gds/transconductor.gds

# CHECKS
# The prediction runs from this tree (PYTHONPATH), so that a fault patched into
# a copy of the project is what runs there.
predict: | build/tables/.built venv
	$(RUN) predict --record $(RECORD) --tables build/tables --out build/prediction --png build/plots/laws.png

# The chosen record on the schematic at every corner, temperature and supply.
attempt: | build/tables/.built venv
	$(RUN) attempt --record $(RECORD) --out build/attempt --png build/plots/attempt.png

# The tool's spread and phase against the attempt bench, at the record and at two other
# lengths of its N stack.
agree: | build/tables/.built venv
	$(RUN) agree --record $(RECORD) --tables build/tables --out build/agreement $(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

# The bias generator's benches at every condition, held to their limits.
generator: | venv
	$(RUN) generator --record $(RECORD) --out build/generator --jobs $(or $(strip $(JOBS)),1)

# The three attempts at the window (doc/window.md), each sized and then checked.
attempts: build/tables/.built | venv
	for structure in $(ATTEMPTS); do \
		$(ALTOGM) size --structure $$structure --tables build/tables --out build/window/$$structure/gm_cell.toml \
			|| exit 1; \
		$(ALTOGM) attempt --record build/window/$$structure/gm_cell.toml --out build/window/$$structure \
			--png build/window/$$structure.png || exit 1; \
	done

test: all predict attempt
	$(BIN)/pytest -q
	$(ALTOGM) schematic --check --out build/xschem --netlist build/netlist/transconductor.spice

signoff: all
	signoff run signoff/gm_cell.toml

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
