# Gulmap benches, tests and plots

PYTHON ?= python3
CONFIG := signoff/gulmap.toml
CORNER ?= tt
BENCH ?= stage
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all whole sim test pytest signoff pending cap_array gmid plots clean

all: test

# run the whole circuit at typical and print its figures
whole:
	signoff sim $(CONFIG) whole --corner $(CORNER)

# run one bench at one corner, e.g. make sim BENCH=loop CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run the unit tests, then every sign-off configuration
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(JOBS) $$config || exit 1; done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# write the capacitor array netlist
cap_array:
	$(PYTHON) scripts/cap_array.py

# write the gm/ID tables and their plot
gmid:
	$(PYTHON) scripts/gmid.py

plots: gmid

clean:
	rm -rf build
