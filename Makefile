# ---------------------------------------------------------------------------
# Makefile - sign-off, tests and single benches of dolhold
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

.PHONY: all signoff test sim pending

all: signoff

# every configuration, each to its verdict line
signoff: | build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test:
	python3 -m pytest -q tests

sim:
	signoff sim signoff/dolhold.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

build:
	mkdir -p build
