# ==============================================================================
# Makefile                                 build, tests and sign-off of Myscoil
# ==============================================================================

PYTHON  := .venv/bin/python
CONFIG  := signoff/myscoil.toml
CORNER  ?= tt
LANE_DAT ?= build/signoff/myscoil/spec/lane/tt/lane.dat

.PHONY: all venv test signoff pending check lane lane-half trim rflop coupler plots clean

all: check

# ---- environment ---------------------------------------------------------------
venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- tests and sign-off -----------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: venv
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# ---- single benches while designing ------------------------------------------------
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

lane-half: venv
	signoff sim $(CONFIG) lane_half --corner $(CORNER) --samples 0

trim: venv
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

rflop: venv
	signoff sim $(CONFIG) rflop --corner $(CORNER)

coupler: venv
	signoff sim $(CONFIG) coupler

# ---- figures ---------------------------------------------------------------------
plots: venv
	$(PYTHON) -m myscoil.coupler --plot doc/coupler_s21.png
	$(PYTHON) -m myscoil.eye $(LANE_DAT) doc/eye_tt.png

clean:
	rm -rf build
