# ---------------------------------------------------------------------------
# Makefile - sign-off, tests and single benches of dolhold
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

PYTHON_PACKAGES := build/.python-packages
MAGICRC         := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all signoff test sim pending plots layout layout-plot layout-rules trim-sweep crossings offset-breakdown \
        model-records model-plots noise noise-breakdown psrr trim-temperature settling-plot \
        iref-sensitivity

all: signoff

# every configuration, each to its verdict line
signoff: $(PYTHON_PACKAGES) build/gds/buffer.gds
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

# buffer core from its Magic script; Magic leaves EXTBlock off the rppd
layout: build/gds/buffer.gds

build/gds/buffer.gds: layout/buffer.tcl scripts/add_extblock.py
	rm -f $@
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/buffer.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@grep -q '^buffer:' build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }
	python3 scripts/add_extblock.py $@

# picture of the core for the documents
layout-plot: build/gds/buffer.gds
	mkdir -p doc/plots
	klayout -zz -rd gds=build/gds/buffer.gds -rd png=doc/plots/buffer_layout.png \
	  -rd rows=build/layout/magic.log -r scripts/plot_layout.py

# LU.b and wide-metal spacing on the built core; fails on any violation
# (stands in for the layout_rules rows of signoff/buffer.toml, see signoff/pending)
layout-rules: $(PYTHON_PACKAGES) build/gds/buffer.gds
	python3 scripts/layout_rules.py --strict build/gds/buffer.gds buffer

# runs outside CI, each once, into its own folder under build/signoff
JOBS ?= 8

# 100 mismatch samples at tt: code searched at 3.3 V and 27 C, then measured
# at 2.7 V and -40 C and at 3.6 V and 125 C in the same ngspice run
trim-sweep: $(PYTHON_PACKAGES) build/gds/buffer.gds
	signoff sim benches/trim_sweep.toml trim_sweep --corner tt -j $(JOBS) --out build/signoff/trim_sweep

# shortest bench of each block at the crossings of the specification's ranges
crossings: $(PYTHON_PACKAGES) build/gds/buffer.gds
	signoff sim benches/crossings.toml ota function stress stability \
	  --corner ss_cold_high,ff_hot_low,ss_cold_fast_passives,ff_hot_slow_passives \
	  -j $(JOBS) --out build/signoff/crossings

# buffer input offset by device group at every corner, on the schematic,
# whose instance names give the groups (the extracted netlist is flat)
offset-breakdown: $(PYTHON_PACKAGES)
	signoff sim signoff/dolhold.toml offset --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  -j $(JOBS) --out build/signoff/offset

# ---------------------------------------------------------------------------
# Datasheet figures, outside CI
# ---------------------------------------------------------------------------
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RUN_COMMIT        = $(shell git rev-parse --short HEAD)

# held-output noise: kT/C of the top plate and .noise of the hold loop
noise: $(PYTHON_PACKAGES) build/gds/buffer.gds
	signoff sim signoff/dolhold.toml noise --corner $(DATASHEET_CORNERS) -j $(JOBS) --out build/signoff/noise

# held-output noise by device group, on the schematic, whose instance names
# give the groups (the extracted netlist is flat); the noise row is missed,
# so the simulation's verdict is not taken, and the script fails on any
# corner without totals
noise-breakdown: $(PYTHON_PACKAGES)
	-signoff sim signoff/dolhold.toml noise --schematic --corner $(DATASHEET_CORNERS) -j $(JOBS) \
	  --out build/signoff/noise_schematic
	python3 scripts/noise_breakdown.py build/signoff/noise_schematic/spec/noise \
	  --corners $(DATASHEET_CORNERS) | tee build/noise_breakdown.md

# held output against a step and two sine bursts on VDD during hold
psrr: $(PYTHON_PACKAGES) build/gds/buffer.gds
	signoff sim benches/psrr.toml psrr --corner $(DATASHEET_CORNERS) -j $(JOBS) --out build/signoff/psrr

# six mismatch samples and the nominal circuit, trimmed at 27 C, measured
# at 3.3 V from -40 C to 125 C
trim-temperature: $(PYTHON_PACKAGES) build/gds/buffer.gds
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q matplotlib
	signoff sim benches/trim_temperature.toml trim_temperature --corner tt -j $(JOBS) \
	  --out build/signoff/trim_temperature
	signoff sim benches/trim_temperature.toml trim_temperature --corner tt --samples 0 \
	  --out build/signoff/trim_temperature_nominal
	python3 scripts/plot_datasheet.py trim-temperature build/signoff/trim_temperature/spec \
	  build/signoff/trim_temperature_nominal/spec --out doc/plots/midscale_temperature.png \
	  --name "make trim-temperature at $(RUN_COMMIT)"

# held mid-scale error at codes 0, 16 and 31 with IREF 5 % either side of
# 10 uA; the sensitivity is the difference of each pair over 1 uA
IREF_CORNERS := tt,ss_hot,ff_hot

iref-sensitivity: $(PYTHON_PACKAGES) build/gds/buffer.gds
	signoff sim benches/iref_sensitivity.toml iref_sensitivity --corner $(IREF_CORNERS) -j $(JOBS) \
	  --at code=0,16,31 --at iref=9.5e-6,10.5e-6 --out build/signoff/iref_sensitivity \
	  | tee build/iref_sensitivity.log

# settle bench at tt with its waveform kept
settling-plot: $(PYTHON_PACKAGES) build/gds/buffer.gds
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q matplotlib
	signoff sim benches/settling_plot.toml settle_wave --corner tt --out build/signoff/settling_plot
	python3 scripts/plot_datasheet.py settling build/signoff/settling_plot/spec \
	  --out doc/plots/settling.png --name "make settling-plot at $(RUN_COMMIT)"

# 1024-sample SFDR and the held error over 4096 levels on the real-number
# model, with the parameters that the model bench takes at every corner
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

model-records: $(PYTHON_PACKAGES) build/gds/buffer.gds
	signoff sim signoff/dolhold.toml model --corner $(MODEL_CORNERS) -j $(JOBS) --out build/signoff/model
	python3 scripts/model_records.py build/signoff/model/spec/model --corners $(MODEL_CORNERS) \
	  --folder build/model_records | tee build/model_records.md

# gain against output level and the model's held error over 4096 levels
model-plots: $(PYTHON_PACKAGES)
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q matplotlib
	python3 scripts/plot_model.py build/signoff/model/spec/model build/model_records doc/plots \
	  --label "(make model-records at $(RUN_COMMIT))"
