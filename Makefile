CONFIG := signoff/kolgmc.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# The benches are started by signoff as python3, so the environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all signoff test netlists headroom probe crossings plots layout picture clean

all: signoff

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

signoff: $(VENV)/ready netlists layout
	signoff run $(CONFIG)
	signoff run signoff/kolgmc_core.toml

test: $(VENV)/ready netlists
	$(PYTHON) -m pytest -q tests

netlists: $(VENV)/ready
	$(PYTHON) spice/gen_bota.py
	$(PYTHON) spice/gen_dac.py
	git diff --exit-code -- spice/kolgmc_bota.spice spice/kolgmc_bota1.spice spice/kolgmc_dac.spice

headroom: $(VENV)/ready netlists layout
	signoff sim $(CONFIG) headroom --corner tt,ss_hot,ss_cold,ff_cold,fs_hot --samples 0 --out build/signoff/headroom

# fo against the tap ratio at every corner, on a copy of the project with the probe string in the DAC. The
# probe string is no code map, so its rows miss and signoff exits non-zero; gen_dac --read fails on a corner
# that gave no curve.
probe: $(VENV)/ready netlists layout
	rm -rf build/probe build/probe_runs
	mkdir -p build/probe
	git ls-files -z | xargs -0 cp --parents -t build/probe
	if [ -d build/layout ]; then mkdir -p build/probe/build && cp -r build/layout build/probe/build/; fi
	$(PYTHON) spice/gen_dac.py --probe build/probe/spice/kolgmc_dac.spice
	-cd build/probe && signoff sim $(CONFIG) trim --corner tt,ss_hot,ss_cold,ff_cold,fs_hot --samples 0 --out ../probe_runs
	$(PYTHON) spice/gen_dac.py --read build/probe_runs

crossings: $(VENV)/ready netlists layout
	signoff run crossings/kolgmc_crossings.toml

plots: $(VENV)/ready
	$(PYTHON) doc/plots.py

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/kolgmc_biquad.tcl < /dev/null

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/kolgmc_biquad.gds doc/layout.png

clean:
	rm -rf build
