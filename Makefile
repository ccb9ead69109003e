PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all model check test signoff conversion crossings crossing-runs probes cases lock clean layout layout-plot plots results

all: $(VENV)/ready probes model

$(VENV)/ready:
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	touch $@

probes:
	python3 benches/make_probes.py

model: build/model/Vtestbench

# one thread and no -march flags, so that every host builds the same binary
build/model/Vtestbench: $(wildcard model/*.sv)
	mkdir -p build/model/obj
	verilator --binary -j 1 -Wall --top-module testbench --Mdir build/model/obj -o ../Vtestbench $^

cases:
	python3 tests/cases/make_cases.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: all
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and the target fails if any of them fails
signoff: all layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.py
	$(KLAYOUT_PYTHON) layout/mixer_core.py $@

layout-plot: build/layout/mixer_core.gds
	$(KLAYOUT_PYTHON) layout/plot_core.py $< doc/mixer_core_layout.png

# datasheet plots and tables from the last runs, outside check
RUN ?= signoff run of commit $(shell git describe --always --dirty)
PLOTS ?=

plots: $(VENV)/ready layout-plot results
	python3 doc/plots.py --run "$(RUN)" $(PLOTS)

results: $(VENV)/ready
	python3 doc/results.py --run "$(RUN)"

conversion: all
	signoff sim signoff/canalmixer.toml conversion_hl --corner tt

# crossings: configuration, corner, supply, temperature
CROSSINGS := slow_cold fast_hot_3v0 slow_hot_3v0 typical_cold_3v6 slow_cold_3v6 ss_bcs ff_wcs
crossing_slow_cold := signoff/canalmixer.toml slow_cold 3.0 -40
crossing_fast_hot_3v0 := signoff/canalmixer.toml fast_hot 3.0 85
crossing_slow_hot_3v0 := signoff/canalmixer.toml slow_cold 3.0 85
crossing_typical_cold_3v6 := signoff/canalmixer.toml tt 3.6 -40
crossing_slow_cold_3v6 := signoff/canalmixer.toml slow_cold 3.6 -40
crossing_ss_bcs := benches/crossings.toml ss_bcs 3.3 27
crossing_ff_wcs := benches/crossings.toml ff_wcs 3.3 27

CROSSING_BENCHES := conversion_hl conversion_lp startup stability stress
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).status))

# the 1.4 V rule is stated at 3.6 V, so stress keeps that supply at every crossing
crossing_vdd = $(if $(filter stress,$(*F)),3.6,$(word 3,$(crossing_$(*D))))
crossing_extra_startup := --at vcc_ramp_us=1,100

crossings: all
	rm -rf build/crossings
	$(MAKE) -j3 crossing-runs
	python3 -m meas.crossings build/crossings doc/crossings.rst

crossing-runs: $(CROSSING_RUNS)

crossing_command = signoff sim $(word 1,$(crossing_$(*D))) $(*F) --corner $(word 2,$(crossing_$(*D))) \
	--at vdd=$(crossing_vdd) --at temp=$(word 4,$(crossing_$(*D))) $(crossing_extra_$(*F)) -j 1 --out build/crossings/$*

# signoff's exit status is kept, not obeyed, so one failed run never stops the others
build/crossings/%.status:
	mkdir -p $(@D)
	echo '$$ $(crossing_command)' > build/crossings/$*.log
	$(crossing_command) >> build/crossings/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build spec
