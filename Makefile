PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all check test signoff conversion probes cases lock clean layout layout-plot core

all: $(VENV)/ready probes

$(VENV)/ready:
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	touch $@

probes:
	python3 benches/make_probes.py

cases:
	python3 tests/cases/make_cases.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/canalmixer.toml

check: test signoff

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.py
	$(KLAYOUT_PYTHON) layout/mixer_core.py $@

layout-plot: build/layout/mixer_core.gds
	$(KLAYOUT_PYTHON) layout/plot_core.py $< doc/mixer_core_layout.png

core: all layout
	signoff run signoff/mixer_core.toml

conversion: all
	signoff sim signoff/canalmixer.toml conversion_hl --corner tt

clean:
	rm -rf build spec
