CONFIG = signoff/latrec.toml
CAL_CONFIG = signoff/latrec_cal.toml
# bench targets run at CORNER: tt, slow_cold or fast_hot
CORNER ?= tt
PYTHON ?= python3

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: setup run test check check-latrec check-cal layout layout-plot pytest pce vcr droop startup onforce ready toggle hold0 plateau dip startup-corners crossings sweep model plots results datasheet datasheet-rows clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# PCE, VCR and control current at typical, 200 ohm, 4X
run: setup layout
	signoff sim $(CONFIG) pce --corner tt --samples 0

# The drawn loop's check and the unit tests run beside the whole-circuit check, so their
# minutes are not added to its own. -O prints each one's output whole once it has ended.
test: setup
	$(MAKE) --no-print-directory -j3 --output-sync=target check pytest

# drawn calibration loop, from scratch
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/latrec_cal.tcl </dev/null

# picture of the drawn loop, made with the klayout module of PYTHON_EXE
PYTHON_EXE ?= $(PYTHON)
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

check: check-latrec check-cal

# signoff starts the spec check's points in row order, and the longest bench, startup, feeds
# the tenth locked row. With 24 slots every point up to the model bench starts at once and the
# runs share the cores, so startup no longer starts last; each ngspice run keeps one thread.
# Run side by side, 22 runs took twice their CPU time alone, so the eight longest (startup's
# levelled reference and 28 us from 0 V, the pce points at 3.0 V with their settling runs, the
# vcr points) keep nice 0 and the other whole-circuit runs drop to nice 19 until cores free up
# (benches/include/yield.sh, the model bench; doc/failures.md, "CI time over the sessions").
# Priority changes no figure.
SIGNOFF_SLOTS = 24

# signoff's faults run make in a copy of the project; it gets no jobserver from this make.
check-latrec: layout
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run -j $(SIGNOFF_SLOTS) $(CONFIG)

check-cal: layout
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $(CAL_CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

pce vcr droop startup onforce ready: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Outside CI: the SEL4X toggle at tt, and each block's shortest bench at the corner crossings
EXTRA = benches/extra.toml
CROSSINGS = ss_cold_3v3 ff_hot_2v0 ss_passives_low ff_passives_high
CROSSING_BENCHES = ready droop calstep path pce
SIMFLAGS ?=

toggle: setup layout
	signoff sim $(EXTRA) toggle --corner tt --samples 0

# Outside CI: slow corner at 2.0 V with every calibration filter held at 0 V, 200 ohm 4X and 1 kohm 1X
hold0: setup layout
	signoff sim $(EXTRA) hold0 --corner slow_cold --samples 0

# Outside CI: from the start-up bench's reference at slow_cold, the start path alone with CALRDY
# and READY held at VSS, and a 15% cut of the EMF for 2 us; then the start-up bench at tt and fast_hot
plateau dip: setup layout
	signoff sim $(EXTRA) $@ --corner slow_cold --samples 0

startup-corners: setup layout
	signoff sim $(EXTRA) startup --corner tt,fast_hot -j 2 --samples 0

crossings: setup layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim $(EXTRA) $$bench --corner $$corner --samples 0 $(SIMFLAGS) \
				> build/crossings/$$corner.$$bench.log 2>&1; \
			echo "signoff sim exit $$?" >> build/crossings/$$corner.$$bench.log; \
		done; \
	done
	grep -H "^row \|^signoff sim exit" build/crossings/*.log

# Outside CI: levelled points of the whole circuit, extracted loop, across load, width and amplitude
# at tt, and the heaviest and lightest loads at the slow and fast corners. doc/sweep.py collects
# them into build/sweep/sweep.json, and the shell's times give the sweep's CPU time.
SWEEP_AMPLITUDES = 2.0,2.5,3.0,3.3
SWEEP = signoff sim $(EXTRA) sweep --samples 0
sweep: setup layout
	rm -rf build/sweep
	mkdir -p build/sweep
	bash -c 'TIMEFORMAT="sweep: %R s wall, %U s user, %S s system"; time { \
		$(SWEEP) --corner tt --at rl=100,200,500 --at sel=1 --at vdd=$(SWEEP_AMPLITUDES) -j 3 \
			--out build/sweep/tt_4x > build/sweep/tt_4x.log 2>&1 & \
		$(SWEEP) --corner tt --at rl=500,1000,2000 --at sel=0 --at vdd=$(SWEEP_AMPLITUDES) -j 3 \
			--out build/sweep/tt_1x > build/sweep/tt_1x.log 2>&1 & \
		{ $(SWEEP) --corner slow_cold --at rl=100 --at sel=1 --at vdd=2.0 --out build/sweep/slow_4x; \
		  $(SWEEP) --corner slow_cold --at rl=2000 --at sel=0 --at vdd=2.0 --out build/sweep/slow_1x; \
		} > build/sweep/slow.log 2>&1 & \
		{ $(SWEEP) --corner fast_hot --at rl=100 --at sel=1 --at vdd=3.3 --out build/sweep/fast_4x; \
		  $(SWEEP) --corner fast_hot --at rl=2000 --at sel=0 --at vdd=3.3 --out build/sweep/fast_1x; \
		} > build/sweep/fast.log 2>&1 & \
		wait; }' 2>&1 | tee build/sweep/cpu.txt
	$(PYTHON) doc/sweep.py | tee build/sweep/table.md

# Model PCE and VCR over load and amplitude at each corner, from the params bench's block decks
MODEL_CORNERS = tt slow_cold fast_hot
model: setup layout
	mkdir -p build/model
	failed=""; \
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(EXTRA) params --corner $$corner --samples 0 > build/model/params_$$corner.log 2>&1 || exit 1; \
		cp build/signoff/extra.sim.params/spec/params/$$corner/params.json build/model/params_$$corner.json || exit 1; \
		$(PYTHON) model/latrec_model.py build/model/params_$$corner.json --grid \
			--json build/model/grid_$$corner.json || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "model: grid points without a solution at$$failed"; exit 1; fi

plots: setup
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/plots.py --model

# README's table of results from the last `make check`; RUN names that run
# The run names reach the scripts through the environment, so backticks in them stay text.
results datasheet datasheet-rows: export RUN := $(RUN)
datasheet: export MODEL_RUN := $(MODEL_RUN)
datasheet: export SWEEP_RUN := $(SWEEP_RUN)
datasheet: export SWEEP_CPU := $(SWEEP_CPU)

results:
	$(PYTHON) doc/results.py --run "$$RUN"

# datasheet tables from the last `make check`, `make model` and `make sweep`; RUN, MODEL_RUN and
# SWEEP_RUN name those runs, SWEEP_CPU the sweep's CPU time
datasheet:
	$(PYTHON) doc/datasheet.py --run "$$RUN" --model-run "$$MODEL_RUN" --sweep-run "$$SWEEP_RUN" --sweep-cpu "$$SWEEP_CPU"

# the datasheet's rows table alone from the last `make check`, its model and sweep blocks kept
datasheet-rows:
	$(PYTHON) doc/datasheet.py --rows-only --run "$$RUN"

clean:
	rm -rf build
