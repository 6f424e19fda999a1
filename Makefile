PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
ALTOGM := $(BIN)/altogm
RECORD := design/gm_cell.toml
BUILT_RECORD := build/design/gm_cell.toml
LEAD_RECORD := design/lead.toml
BUILT_LEAD := build/design/lead.toml
RUN := PYTHONPATH=$(CURDIR) $(BIN)/python -m altogm.cli
STRUCTURE := body          # the chosen design point (doc/window.md)
LEAD_RANK := 11            # attempt 5's pick among the lead search's ranked sizings, made on the attempt bench
ATTEMPTS := letter regulated body cascode
JOBS :=                        # ngspice runs side by side in `make agree` and `make generator` (empty: every core)
SOURCES := $(wildcard altogm/*.py altogm/layout/*.py altogm/templates/*.j2)

.PHONY: all venv tables plots record netlist schematic layout predict attempt attempts agree generator test signoff check clean \
	rank pick attempt-lead offset agree-lead

CELLS := transconductor bias_generator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VIEWS := $(foreach cell,$(CELLS),build/xschem/$(cell).sch build/xschem/$(cell).sym)

all: build/tables/.built $(BUILT_RECORD) $(BUILT_LEAD) $(NETLISTS) $(VIEWS) build/gds/transconductor.gds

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

# Attempt 5's pick (doc/window.md): the lead search's sizing of rank LEAD_RANK, which
# `make rank pick` chose on the attempt bench.
$(BUILT_LEAD): build/tables/.built $(SOURCES) | venv
	$(ALTOGM) size --structure lead --rank $(strip $(LEAD_RANK)) --tables build/tables --out $@

record: $(BUILT_RECORD) $(BUILT_LEAD)
	cp $(BUILT_RECORD) $(RECORD)
	cp $(BUILT_LEAD) $(LEAD_RECORD)

# NETLISTS
# One run writes the netlist of every cell under build/; `make netlist` renews
# the committed copies, which signoff's rebuilt check holds to the built ones.
$(NETLISTS) &: $(RECORD) $(SOURCES) | venv
	$(ALTOGM) netlist --record $(RECORD) --out build/netlist

netlist: $(NETLISTS)
	cp $(NETLISTS) netlist/

# SCHEMATICS
# One run writes every cell's schematic and symbol; `make schematic` renews the
# committed copies in xschem/.
$(VIEWS) &: $(RECORD) $(SOURCES) | venv
	$(ALTOGM) schematic --record $(RECORD) --out build/xschem

schematic: $(VIEWS)
	mkdir -p xschem
	cp $(VIEWS) xschem/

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
	$(RUN) generator --record $(RECORD) --out build/generator $(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

# Attempt 5: the lead search's ranked sizings, each a record in build/pick/rank_N, then
# each on the attempt bench and the pick among them.
rank: build/tables/.built | venv
	$(RUN) rank --tables build/tables --out build/pick

pick: | venv
	$(RUN) pick --out build/pick $(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

# Attempt 5's pick on the attempt bench, its offset on the Monte Carlo bench, and the
# tool's spread and phase against the bench at the pick and two other N stack lengths.
attempt-lead: | venv
	$(RUN) attempt --record $(LEAD_RECORD) --out build/attempt_lead --png build/plots/attempt_lead.png \
		$(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

offset: | venv
	$(RUN) offset --record $(LEAD_RECORD) --tables build/tables --out build/offset \
		$(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

agree-lead: | build/tables/.built venv
	$(RUN) agree --record $(LEAD_RECORD) --tables build/tables --out build/agreement_lead \
		$(if $(strip $(JOBS)),--jobs $(strip $(JOBS)))

# The three attempts at the window (doc/window.md), each sized and then checked.
attempts: build/tables/.built | venv
	for structure in $(ATTEMPTS); do \
		$(ALTOGM) size --structure $$structure --tables build/tables --out build/window/$$structure/gm_cell.toml \
			|| exit 1; \
		$(ALTOGM) attempt --record build/window/$$structure/gm_cell.toml --out build/window/$$structure \
			--png build/window/$$structure.png || exit 1; \
	done

# The half_integrator_cap fault on the attempt bench. A copy of the committed tree is
# patched and runs its bench at the phase row's worst condition in ATTEMPT_TABLE, the
# unpatched run of LEAD_RECORD that attempt-lead writes; nothing outside the copy changes.
ATTEMPT_TABLE := build/attempt_lead/attempt.tsv
HALF_CAP_COPY := build/faults/half_integrator_cap

.PHONY: half-cap
half-cap: attempt-lead | venv
	rm -rf $(HALF_CAP_COPY)
	mkdir -p $(HALF_CAP_COPY)
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C $(HALF_CAP_COPY)
	patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $(HALF_CAP_COPY) \
		-i $(CURDIR)/tests/faults/half_integrator_cap.patch
	$(RUN) half-cap --record $(LEAD_RECORD) --table $(ATTEMPT_TABLE) --copy $(HALF_CAP_COPY)

test: all predict attempt half-cap generator
	$(BIN)/pytest -q
	$(ALTOGM) schematic --check --out build/xschem $(NETLISTS:%=--netlist %)

signoff: all
	signoff run signoff/gm_cell.toml

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
