# ==============================================================================
# Makefile  ·  benches, sign-off and tests for bidwell-regulator
# ==============================================================================

CONFIG  := signoff/ldo.toml
BENCHES := function dc dropout loop load_step startup startup_ramp psrr iq changeover
CORNERS := tt slow_cold fast_hot
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: setup sim typical plots layout layout-plot rules signoff test test-measure pending lock

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	  *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Whole regulator at the typical corner, every bench
typical: setup
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Datasheet plots, generated into doc/
plots: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore matplotlib
	$(PYTHON) doc/plots.py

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
