CONFIG := signoff/kolgmc.toml
PYTHON ?= python3

.PHONY: all signoff test netlists headroom plots clean

all: signoff

signoff: netlists
	signoff run $(CONFIG)

test: netlists
	$(PYTHON) -m pytest -q tests

netlists:
	$(PYTHON) spice/gen_bota.py
	$(PYTHON) spice/gen_dac.py
	$(PYTHON) benches/gen_headroom.py
	git diff --exit-code -- spice/kolgmc_bota.spice spice/kolgmc_bota1.spice spice/kolgmc_dac.spice benches/headroom.sp

headroom:
	signoff sim $(CONFIG) headroom --corner tt,ss_hot,ss_cold --samples 0 --out build/signoff/headroom

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
