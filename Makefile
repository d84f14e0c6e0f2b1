CONFIG = signoff/latrec.toml
CAL_CONFIG = signoff/latrec_cal.toml
# bench targets run at CORNER: tt, slow_cold or fast_hot
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup run test check layout pytest pce vcr droop startup onforce ready plots results clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# PCE, VCR and control current at typical, 200 ohm, 4X
run: setup
	signoff sim $(CONFIG) pce --corner tt --samples 0

test: setup check pytest

# drawn calibration loop, from scratch
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/latrec_cal.tcl </dev/null

check: layout
	signoff run $(CONFIG)
	signoff run $(CAL_CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

pce vcr droop startup onforce ready: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

plots: setup
	$(PYTHON) doc/plots.py

# README's table of results from the last `make check`; RUN names that run
results:
	$(PYTHON) doc/results.py --run "$(RUN)"

clean:
	rm -rf build
