PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all check test signoff conversion probes cases lock clean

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

conversion: all
	signoff sim signoff/canalmixer.toml conversion_hl --corner tt

clean:
	rm -rf build spec
