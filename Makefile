# ----------------------------------------------------------------------------
# Makefile  Azote-Quad build, benches and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/azote.toml

.PHONY: all setup build test lock lock-behavioural range pfdcp buffer signoff plots clean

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

lock-behavioural:
	$(SIGNOFF) sim $(CONFIG) loop_behav --corner typ

range pfdcp buffer:
	$(SIGNOFF) sim $(CONFIG) $@ --corner typ

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
