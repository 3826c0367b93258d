PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/lunaquad.toml
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/$(BIN):$(PATH)

.PHONY: all setup loop loop-whole test pytest signoff plots behavioural clean

all: test

setup: $(BIN)/.done

$(BIN)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

# transistor loop at the typical corner, with its figures
loop: setup
	signoff sim $(CONFIG) loop --corner typical

# the whole transistor loop for 1.5 us at typical (21 CPU minutes in the session build of ngspice, about 77 in the stock one)
loop-whole: setup
	signoff sim $(CONFIG) loop_whole --corner typical

pytest: setup
	$(BIN)/python -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: pytest signoff

# plots from the last typical runs of ring and loop
plots: setup
	$(BIN)/python scripts/plots.py build/signoff plots

behavioural:
	cd benches/behavioural && for deck in *.sp; do ngspice -b $$deck; done

clean:
	rm -rf build $(VENV)
