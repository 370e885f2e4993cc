CONFIG := signoff/kolgmc.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# The benches are started by signoff as python3, so the environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all signoff test netlists headroom probe crossings records drift mismatch100 plots layout picture clean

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
	$(PYTHON) spice/gen_track.py
	git diff --exit-code -- spice/kolgmc_bota.spice spice/kolgmc_bota1.spice spice/kolgmc_botam.spice spice/kolgmc_dac.spice \
	  spice/kolgmc_trackref.spice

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

# Records too long for CI, on the extracted core: the model bench at the five corners and THD on transistors at
# a few points (for the model's THD curves), the model bench at a fixed code over temperature and supply, and
# the trim bench over 100 mismatch seeds at tt. A run that fails leaves no figures, and doc/records.py writes
# its miss into doc/records.rst; signoff sim's exit status is kept for that reason only.
RECORDS := records/kolgmc_records.toml
FIVE := tt,ss_hot,ss_cold,ff_cold,fs_hot

records: $(VENV)/ready netlists layout
	rm -rf build/records/model build/records/thd build/records/drift_temp build/records/drift_ss build/records/drift_vdd
	-signoff sim $(RECORDS) model --corner $(FIVE) --out build/records/model
	-signoff sim $(RECORDS) thd_points --corner $(FIVE) --out build/records/thd
	-signoff sim $(RECORDS) model --corner drift_tt --at temp=-40,-15,10,27,50,85 --out build/records/drift_temp
	-signoff sim $(RECORDS) model --corner drift_ss --at temp=-40,-15,10,27,50,85 --out build/records/drift_ss
	-signoff sim $(RECORDS) model --corner drift_tt --at vdd=3.0,3.15,3.3,3.45,3.6 --out build/records/drift_vdd
	$(PYTHON) doc/records.py

# fo and Q on transistors (extracted core) over temperature and supply, one AC run a point, in both modes. With
# TRACK low the code sets VC through the DAC, and with --at track=1 the tracking loop sets it. In each mode the
# search at tt finds the best code, and the sweeps take it as the parameter fixed_code, two runs at a time. The
# modes run one after the other into build/drift/dac and build/drift/track, and a failed run does not stop the
# other mode. Its points are written into doc/drift.rst as misses, and doc/drift.py then exits non-zero.
DRIFT_TEMPS := -40,-15,10,27,50,85
DRIFT_SUPPLIES := 3.0,3.15,3.3,3.45,3.6

# sweeps of one mode, by folder and extra settings
drift_sweeps = code=$$($(PYTHON) doc/drift.py code $(1)) && { \
  signoff sim $(RECORDS) drift --corner tt -j 2 $(2) --at fixed_code=$$code --at temp=$(DRIFT_TEMPS) --out build/drift/$(1)/temp; \
  signoff sim $(RECORDS) drift --corner tt -j 2 $(2) --at fixed_code=$$code --at vdd=$(DRIFT_SUPPLIES) --out build/drift/$(1)/vdd; }

drift: $(VENV)/ready netlists layout
	rm -rf build/drift
	-signoff sim $(RECORDS) drift --corner tt --out build/drift/dac/search
	-$(call drift_sweeps,dac,)
	-signoff sim $(RECORDS) drift --corner tt --at track=1 --out build/drift/track/search
	-$(call drift_sweeps,track,--at track=1)
	$(PYTHON) doc/drift.py table --temperatures=$(DRIFT_TEMPS) --supplies=$(DRIFT_SUPPLIES)

mismatch100: $(VENV)/ready netlists layout
	rm -rf build/records/mismatch100
	-signoff sim $(CONFIG) trim --corner tt --samples 100 --out build/records/mismatch100
	$(PYTHON) doc/records.py

plots: $(VENV)/ready
	$(PYTHON) doc/plots.py

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/kolgmc_biquad.tcl < /dev/null

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/kolgmc_biquad.gds doc/layout.png

clean:
	rm -rf build
