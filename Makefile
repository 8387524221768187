# ==============================================================================
# Makefile                                 build, tests and sign-off of Myscoil
# ==============================================================================

PYTHON   := .venv/bin/python
CONFIG   := signoff/myscoil.toml
FRONTEND := signoff/rx_frontend.toml
CROSSED  := benches/crossed.toml
LONG     := benches/long.toml
SWEEPS   := build/sweeps
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNER   ?= tt
JOBS     ?= 3
RUNS     ?= $(shell echo $$(( 2 * $$(nproc) )))

# A recipe that fails leaves no half-made GDS or netlist behind.
.DELETE_ON_ERROR:

.PHONY: all venv test signoff pending check lane lane-half model logic trim offset skew \
        rflop coupler frontend-trim flow pulse clock des8 crossed offset-300 model-long lane-crossed record \
        plots layout layout-png extract clean

all: check

# ---- environment ---------------------------------------------------------------
venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- tests and sign-off ----------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

# Both configurations always run, side by side, and the worse status is returned.
# The front end's run is short, so its log is printed after the slice's.
# signoff starts the slice's benches in the order of the specification's rows,
# which puts the flow last. With two runs a core the short benches are through
# early, so the flow bench starts beside the transistor lanes instead of after
# them, under nice so that it slows them less.
signoff: venv extract
	@mkdir -p build
	status=0; \
	signoff run $(FRONTEND) > build/signoff_frontend.log 2>&1 & frontend=$$!; \
	signoff run -j $(RUNS) $(CONFIG) || status=$$?; \
	wait $$frontend || status=$$?; \
	cat build/signoff_frontend.log; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# The tests run beside the sign-off to save wall time, and their log is
# printed once both are done.
check: venv extract
	@mkdir -p build
	status=0; \
	$(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	wait $$tests || status=$$?; \
	echo "---- tests ----"; \
	cat build/test.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# ---- single benches while designing ----------------------------------------------
lane: venv extract
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

lane-half: venv extract
	signoff sim $(CONFIG) lane_half --corner $(CORNER) --samples 0

model: venv extract
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

logic: venv
	signoff sim $(CONFIG) logic

trim: venv extract
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

offset: venv extract
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 30

skew: venv extract
	signoff sim $(CONFIG) skew --corner $(CORNER) --samples 0 --at temp=-40,27,125

rflop: venv extract
	signoff sim $(CONFIG) rflop --corner $(CORNER)

coupler: venv
	signoff sim $(CONFIG) coupler

frontend-trim: venv
	signoff sim $(FRONTEND) frontend_trim --corner $(CORNER) --samples 0

# Both halves through the stock flow, in WORK_HOME or a fresh folder in /tmp.
flow:
	bash flow/run.sh

# ---- outside CI: block benches and crossed corners ---------------------------------
pulse: venv
	signoff sim $(CROSSED) rx_pulse --corner $(CORNER)

clock: venv
	signoff sim $(CROSSED) rx_clock --corner $(CORNER)

des8: venv
	signoff sim $(CROSSED) des8 --corner $(CORNER)

crossed: venv
	signoff sim $(CROSSED) trim rx_pulse rx_clock rflop skew -j 1 \
	  --corner slow_cold,fast_hot_low,ss_fast_passives,ff_slow_passives

# ---- outside CI: long sweeps on the extracted front end ----------------------------
offset-300: venv extract
	signoff sim $(CONFIG) offset --corner tt,ss,ff --samples 300 -j $(JOBS) \
	  --out $(SWEEPS)/offset300

model-long: venv extract
	signoff sim $(LONG) model_long --corner tt,ss,ff -j $(JOBS) --out $(SWEEPS)/model_long

lane-crossed: venv extract
	signoff sim $(LONG) lane -j $(JOBS) --out $(SWEEPS)/lane_crossed \
	  --corner slow_cold,fast_hot_low,ss_fast_passives,ff_slow_passives

# The logic bench's tt parameter record, tests/cases/link_parameters_tt.json,
# is written again from the block runs at tt.
record: venv extract
	signoff sim $(LONG) record --corner tt --out $(SWEEPS)/record

# ---- layout ----------------------------------------------------------------------
# The GDS is built, never committed; the picture in doc/ is.
GDS       := build/gds/rx_frontend.gds
EXTRACTED := build/extracted/rx_frontend.merged.spice

layout: $(GDS)

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them, so KLayout runs that start together
# (planted faults built side by side) each get a folder of their own.
klayout_run = scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r $(1); \
	status=$$?; rm -rf $$scratch; exit $$status

$(GDS): layout/rx_frontend.py layout/footprint.py
	$(call klayout_run,layout/rx_frontend.py)

layout-png: $(GDS)
	$(call klayout_run,layout/render.py)

# Magic's netlist of the drawn front end, with its parallel fingers merged into
# one multiplied instance each, is what the lane benches simulate.
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/parallel.py circuits/rx_frontend.sp circuits/rx_sense.sp \
              circuits/rx_amp.sp circuits/rx_dac.sp circuits/rx_bias.sp circuits/rx_dacref.sp
	signoff extract $(FRONTEND) rx_frontend --out build/extract --to build/extracted
	python3 layout/parallel.py build/extracted/rx_frontend.spice $@

# ---- figures ---------------------------------------------------------------------
# The bathtub comes from the model bench at tt, and the eye of each corner
# from that corner's lane run in the last make check.
plots: venv
	$(PYTHON) -m myscoil.coupler --plot doc/coupler_s21.png
	for corner in tt ss ff; do \
	  $(PYTHON) -m myscoil.eye build/signoff/myscoil/spec/lane/$$corner/lane.dat \
	    doc/eye_$$corner.png $$corner || exit 1; \
	done
	$(PYTHON) -m myscoil.trace doc/training_trace.png
	signoff sim $(CONFIG) model --corner tt --samples 0
	cp build/signoff/myscoil.sim.model/spec/model/tt/bathtub.png doc/bathtub.png

clean:
	rm -rf build
