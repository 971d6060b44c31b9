# ---------------------------------------------------------------------------
# Makefile - sign-off, tests and single benches of dolhold
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

PYTHON_PACKAGES := build/.python-packages

.PHONY: all signoff test sim pending plots

all: signoff

# every configuration, each to its verdict line
signoff: $(PYTHON_PACKAGES)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test: $(PYTHON_PACKAGES)
	python3 -m pytest -q tests

sim:
	signoff sim signoff/dolhold.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

$(PYTHON_PACKAGES): requirements.txt
	mkdir -p build
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q -r requirements.txt
	touch $@

# datasheet plots from the last sign-off run
plots: $(PYTHON_PACKAGES)
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q matplotlib
	python3 scripts/plot_results.py build/signoff/dolhold/spec
