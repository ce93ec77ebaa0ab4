# ----------------------------------------------------------------------------
# Makefile  Azote-Quad build, benches and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/azote.toml

.PHONY: all setup build test lock lock-corners range pfdcp buffer signoff plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# nothing to compile yet: every block is a hand-written netlist
build:
	$(SIGNOFF) validate $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# typical-corner lock on transistors
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner typ

# whole transistor lock at every corner, outside CI (make -j3 runs them side by side)
lock-corners: lock-corner-typ lock-corner-slow lock-corner-fast

lock-corner-%:
	$(SIGNOFF) sim $(CONFIG) loop_whole --corner $* -j 1 --out build/lock-corners/$*

range pfdcp buffer:
	$(SIGNOFF) sim $(CONFIG) $@ --corner typ

# duty and detector tables for the logic's model, from transistor runs; not part of CI
.PHONY: duty-tables
duty-tables:
	$(SIGNOFF) sim $(CONFIG) dutytable --corner typ,slow,fast -j 1 --out build/duty-tables

# tuning tables at every corner and the lock presets, outside CI
.PHONY: tables
tables:
	$(PYTHON) bench/tables.py

# tuning curves of the typical corner, drawn from its table
.PHONY: tuning
tuning:
	$(PYTHON) bench/plot_tuning.py

# logic bench: cocotb cases around the plant and the reset test
.PHONY: logic
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner typ -j 1 --out build/logic/bench

signoff:
	$(SIGNOFF) run $(CONFIG)

# model phase noise at the typical corner, outside CI
.PHONY: phase-noise
phase-noise:
	$(SIGNOFF) sim $(CONFIG) model --corner typ -j 1 --out build/phase-noise
	$(PYTHON) bench/plot_phase_noise.py build/phase-noise/spec/model/typ/phase_noise.json

clean:
	rm -rf build
