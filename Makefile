CORNER ?= tt
PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/rocpet.toml
export TMPDIR := /tmp
export MPLCONFIGDIR := /tmp/rocpet-matplotlib

.PHONY: all setup lane blocks test pytest quick train wireload flow datasheet plots signoff clean

all: test

# SET-UP
setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# LANE AND BLOCK BENCHES
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

blocks: setup
	$(SIGNOFF) sim $(CONFIG) driver --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) serpe --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) clkpath --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) des --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) handoff --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# TESTS
test: pytest quick

pytest: setup
	$(PYTHON) -m pytest -q tests

quick: setup
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(SIGNOFF) sim $(CONFIG) driver --corner tt

# NOT BUILT YET
train flow datasheet:
	@echo "make $@: not built yet; signoff/pending lists what it will sign off"
	@false

wireload: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner ss
	$(SIGNOFF) sim $(CONFIG) lane --corner ss --at wscale=2

# PLOTS
plots: setup
	$(PYTHON) -m rocpet.channel_plot

# SIGN-OFF
signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
