# ----------------------------------------------------------------------------
# Makefile  mazclk build, main run and tests
# ----------------------------------------------------------------------------

CELLS    := pfd cp cpbias lpf vco prescaler counters outbuf
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF  ?= signoff
CORNER   ?= tt

export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup netlist sim test pytest signoff bench plots clean

all: netlist

# ============================================================================
# Set-up
# ============================================================================
APT_PACKAGES := tcl python3-venv

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@missing=$$(for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in signoff ngspice xschem tclsh; do \
	    command -v $$tool >/dev/null || { echo "this machine has no $$tool"; exit 1; }; \
	done
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ============================================================================
# Leaf cells
# ============================================================================
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym flow/netlist.tcl $(wildcard xschem/asap7/*.sym)
	@mkdir -p build/home/.xschem build/netlist
	HOME=$(CURDIR)/build/home tclsh flow/netlist.tcl $< build/netlist

# ============================================================================
# Main run: the transistor loop at one corner
# ============================================================================
sim: setup netlist
	$(SIGNOFF) sim signoff/mazclk.toml loop --corner $(CORNER)
	@mkdir -p doc/plots
	cp build/signoff/mazclk.sim.loop/spec/loop/$(CORNER)/lock.png doc/plots/lock_$(CORNER).png

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench: setup netlist
	$(SIGNOFF) sim signoff/mazclk.toml $(BENCH) --corner $(CORNER)

plots: setup netlist
	$(SIGNOFF) sim signoff/mazclk.toml vco --corner tt
	$(PYTHON) model/plot_tuning.py build/signoff/mazclk.sim.vco/spec/vco/tt

# ============================================================================
# Tests: measurement code, then every sign-off configuration
# ============================================================================
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build/netlist build/signoff build/work
