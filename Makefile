# ==============================================================================
# Makefile  ·  benches, sign-off and tests for bidwell-regulator
# ==============================================================================

CONFIG  := signoff/ldo.toml
BENCHES := function dc dropout loop load_step startup startup_ramp psrr iq changeover model
CORNERS := tt slow_cold fast_hot
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
RUNS    ?= build/runs
JOBS    ?= 3
SAMPLES ?= 100
SOURCES ?= transistors model

.PHONY: setup sim typical plot-setup plots record-psrr record-mismatch layout layout-plot rules signoff test test-measure pending lock

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

sim: layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	  *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Whole regulator at the typical corner, every bench
typical: setup layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

plot-setup: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore matplotlib

# Datasheet plots, generated into doc/
plots: plot-setup layout
	$(PYTHON) doc/plots.py --config $(CONFIG) --runs $(RUNS) --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Long records, outside CI
# ------------------------------------------------------------------------------
# Each writes a CSV and a PNG into doc/, and fails when any run gave no record.

record-psrr: plot-setup layout
	$(PYTHON) model/records.py psrr --config $(CONFIG) --runs $(RUNS) --jobs $(JOBS) --sources $(SOURCES) \
	  --made-by "make record-psrr CONFIG=$(CONFIG) RUNS=$(RUNS) JOBS=$(JOBS) SOURCES='$(SOURCES)'"

record-mismatch: plot-setup layout
	$(PYTHON) model/records.py mismatch --config $(CONFIG) --runs $(RUNS) --jobs $(JOBS) --samples $(SAMPLES) \
	  --sources $(SOURCES) \
	  --made-by "make record-mismatch CONFIG=$(CONFIG) RUNS=$(RUNS) JOBS=$(JOBS) SAMPLES=$(SAMPLES) SOURCES='$(SOURCES)'"

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout:
	$(PYTHON_EXE) layout/ldo_core.py build/gds/ldo_core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot_core.py build/gds/ldo_core.gds doc/ldo_core_layout.png

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

lock:
	signoff lock

signoff: pending
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test-measure:
	$(PYTHON) -m pytest -q tests

# Own layout rules on the drawn core: LU.b and wide-line spacing
rules:
	$(PYTHON) layout/rules.py build/gds/ldo_core.gds --cell ldo_core

test: setup test-measure layout rules signoff
