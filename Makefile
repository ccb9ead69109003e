PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all model check test latchup signoff conversion two-tone p1db crossings crossing-runs probes cases lock clean layout layout-plot plots results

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

check: test latchup signoff

# one drawing script a block, named as its cell
BLOCKS := $(notdir $(basename $(filter-out layout/plot_% layout/check_% layout/kit.py,$(wildcard layout/*.py))))

layout: $(BLOCKS:%=build/layout/%.gds)

# the kit's PCell library writes its preprocessed modules under TMPDIR and deletes them, so each
# build gets its own folder: two fault builds at once otherwise removed each other's files
build/layout/%.gds: layout/%.py layout/kit.py cells/%.sp
	mkdir -p $(dir $@) build/layout/tmp_$*
	TMPDIR=$(CURDIR)/build/layout/tmp_$* $(KLAYOUT_PYTHON) layout/$*.py $@

# the substrate tie reach of each part of every drawn block's N+Activ (LU.b), which the kit deck that
# the sign-off runs judges only shape by shape
latchup: layout
	$(KLAYOUT_PYTHON) layout/check_latchup.py $(BLOCKS:%=build/layout/%.gds)

# the four blocks side by side (core, balun, buffer, bias)
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_blocks.py doc/blocks_layout.png $(addprefix build/layout/,mixer_core.gds lo_balun.gds if_buffer.gds bias.gds)

# datasheet plots and tables from the last runs, outside check
RUN ?= signoff run of commit $(shell git describe --always --dirty)
PLOTS ?=

plots: $(VENV)/ready layout-plot results
	python3 doc/plots.py --run "$(RUN)" $(PLOTS)

results: $(VENV)/ready
	python3 doc/results.py --run "$(RUN)"

conversion: all layout
	signoff sim signoff/canalmixer.toml conversion_hl --corner tt

# transistor sweeps on the extracted core, to set beside the model. signoff names each run's folder
# after its corner and parameters as floats (tt_lp_level_0.0_pin_dbm_-30.0), so the values are
# written that way here. signoff only notes a transient operating point, so the logs are read here,
# and such a run or a failed gmin step fails the target
TWO_TONE_CORNERS := tt slow_hot slow_cold
TWO_TONE_POWERS := -30.0 -28.0 -26.0 -24.0 -22.0 -20.0 -18.0 -16.0 -14.0 -12.0 -10.0 -8.0
TWO_TONE_RUNS := build/two_tone/runs/spec/two_tone
P1DB_POWERS := -30.0 -28.0 -20.0 -16.0 -14.0 -12.0 -11.0 -10.0 -9.0 -8.0 -7.0 -6.0 -5.0 -4.0 -2.0 0.0
P1DB_RUNS := build/p1db/runs/spec/p1db
MODE_LEVEL_hl := 0.0
MODE_LEVEL_lp := 1.0
empty :=
space := $(empty) $(empty)
comma := ,
list = $(subst $(space),$(comma),$(strip $(1)))

# a run folder with its record and a log free of a doubtful operating point
define clean_run
test -s $(1)/record.dat -a -s $(1)/run.log || { echo "$(1) has no record.dat or run.log" >&2; exit 1; }; \
if grep -i -e 'transient op started' -e 'stepping failed' -e 'step failed' $(1)/run.log; then \
	echo "$(1)/run.log has no clean dc operating point" >&2; exit 1; \
fi
endef

# both modes at each corner of TWO_TONE_CORNERS, 28.0 and 28.5 GHz, and the fit of each
two-tone: all layout
	rm -rf build/two_tone
	signoff sim signoff/canalmixer.toml two_tone --corner $(call list,$(TWO_TONE_CORNERS)) --at lp_level=0,1 \
		--at pin_dbm=$(call list,$(TWO_TONE_POWERS)) -j 8 --out build/two_tone/runs
	for corner in $(TWO_TONE_CORNERS); do for mode in hl lp; do \
		case $$mode in hl) level=$(MODE_LEVEL_hl);; lp) level=$(MODE_LEVEL_lp);; esac; \
		records=""; \
		for power in $(TWO_TONE_POWERS); do \
			run=$(TWO_TONE_RUNS)/$${corner}_lp_level_$${level}_pin_dbm_$$power; \
			$(call clean_run,$$run); \
			records="$$records $$power=$$run/record.dat"; \
		done; \
		mkdir -p build/two_tone/$${corner}_$$mode; \
		python3 -m meas.ip3 --tones 28.0,28.5 --lo 26 --period 4 --csv build/two_tone/$${corner}_$$mode/ip3.csv $$records \
			> build/two_tone/$${corner}_$$mode/figures.tmp || exit 1; \
		mv build/two_tone/$${corner}_$$mode/figures.tmp build/two_tone/$${corner}_$$mode/figures.txt; \
		echo "$$corner $$mode:"; cat build/two_tone/$${corner}_$$mode/figures.txt; \
	done; done

# one 28.0 GHz tone in HL, at tt and at slow_cold, where the model's compression is worst
P1DB_CORNERS := tt slow_cold

p1db: all layout
	rm -rf build/p1db
	signoff sim signoff/canalmixer.toml p1db --corner $(call list,$(P1DB_CORNERS)) --at pin_dbm=$(call list,$(P1DB_POWERS)) -j 8 \
		--out build/p1db/runs
	for corner in $(P1DB_CORNERS); do \
		records=""; \
		for power in $(P1DB_POWERS); do \
			run=$(P1DB_RUNS)/$${corner}_pin_dbm_$$power; \
			$(call clean_run,$$run); \
			records="$$records $$power=$$run/record.dat"; \
		done; \
		mkdir -p build/p1db/$$corner; \
		python3 -m meas.compression --tone 28.0 --lo 26 --period 2 --csv build/p1db/$$corner/gain.csv $$records \
			> build/p1db/$$corner/figures.tmp || exit 1; \
		mv build/p1db/$$corner/figures.tmp build/p1db/$$corner/figures.txt; \
		echo "$$corner:"; cat build/p1db/$$corner/figures.txt; \
	done

# crossings: configuration, corner, supply, temperature
CROSSINGS := slow_cold fast_hot_3v0 slow_hot_3v6 typical_cold_3v6 slow_cold_3v6 ss_bcs ff_wcs
crossing_slow_cold := signoff/canalmixer.toml slow_cold 3.0 -40
crossing_fast_hot_3v0 := signoff/canalmixer.toml fast_hot 3.0 85
crossing_slow_hot_3v6 := signoff/canalmixer.toml slow_hot 3.6 85
crossing_typical_cold_3v6 := signoff/canalmixer.toml tt 3.6 -40
crossing_slow_cold_3v6 := signoff/canalmixer.toml slow_cold 3.6 -40
crossing_ss_bcs := benches/crossings.toml ss_bcs 3.3 27
crossing_ff_wcs := benches/crossings.toml ff_wcs 3.3 27

CROSSING_BENCHES := conversion_hl conversion_lp startup stability stress s11_hl s11_lp core_match
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).status))

# the 1.4 V rule is stated at 3.6 V, so stress keeps that supply at every crossing
crossing_vdd = $(if $(filter stress,$(*F)),3.6,$(word 3,$(crossing_$(*D))))
crossing_extra_startup := --at vcc_ramp_us=1,100

crossings: all layout
	rm -rf build/crossings
	$(MAKE) -j3 crossing-runs
	python3 -m meas.crossings build/crossings doc/crossings.rst

crossing-runs: $(CROSSING_RUNS)

# core_match belongs to the core's own configuration
crossing_config = $(word 1,$(crossing_$(*D)))
core_config = $(subst signoff/canalmixer.toml,signoff/mixer_core.toml,$(subst benches/crossings.toml,benches/crossings_core.toml,$(crossing_config)))

crossing_command = signoff sim $(if $(filter core_match,$(*F)),$(core_config),$(crossing_config)) $(*F) --corner $(word 2,$(crossing_$(*D))) \
	--at vdd=$(crossing_vdd) --at temp=$(word 4,$(crossing_$(*D))) $(crossing_extra_$(*F)) -j 1 --out build/crossings/$*

# signoff's exit status is kept, not obeyed, so one failed run never stops the others
build/crossings/%.status:
	mkdir -p $(@D)
	echo '$$ $(crossing_command)' > build/crossings/$*.log
	$(crossing_command) >> build/crossings/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build spec
