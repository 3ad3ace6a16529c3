# ----------------------------------------------------------------------------
# Makefile  mazclk build, main run and tests
# ----------------------------------------------------------------------------

CELLS    := pfd cp cpbias lpf vco vcmp prescaler counters outbuf qclk qdiv
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
NETLISTS := $(CELLS:%=build/netlist/%.spice)
OSDI     := $(patsubst model/va/%.va,build/osdi/%.osdi,$(wildcard model/va/*.va))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF  ?= signoff
CORNER   ?= tt

export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup netlist osdi sim model noise crossings sweep-channels sweep-bands fit test pytest signoff bench design plots clean

all: netlist osdi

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
	@for tool in signoff ngspice xschem tclsh openvaf iverilog openroad yosys klayout; do \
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
# Behavioural models
# ============================================================================
osdi: $(OSDI)

build/osdi/%.osdi: model/va/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# ============================================================================
# Main runs: the transistor loop, the behavioural cold lock, the noise budget
# ============================================================================
# signoff sim exits non-zero on a missed row, so the plot and the figures are
# delivered from the run folder whenever the simulation itself ran. The lock
# deck runs for minutes with nothing to print, so its progress is read from
# its log every half minute.
sim: setup netlist osdi
	-tclsh flow/progress.tcl build/signoff/mazclk.sim.loop/spec/loop/$(CORNER) 30 -- \
	    $(SIGNOFF) sim signoff/mazclk.toml loop --corner $(CORNER)
	tclsh flow/deliver.tcl loop $(CORNER) lock.png doc/plots/lock_$(CORNER).png

model: setup netlist osdi
	-$(SIGNOFF) sim signoff/mazclk.toml model --corner $(CORNER)
	tclsh flow/deliver.tcl model $(CORNER) cold_lock.png doc/plots/cold_lock_$(CORNER).png

noise: setup netlist osdi
	-$(SIGNOFF) sim signoff/mazclk.toml noise --corner $(CORNER)
	tclsh flow/deliver.tcl noise $(CORNER) phase_noise.png doc/plots/phase_noise_$(CORNER).png

# the recorded typical fit that the logic bench runs on
fit: setup netlist osdi
	-$(SIGNOFF) sim signoff/mazclk.toml model --corner tt
	test -s build/signoff/mazclk.sim.model/spec/model/tt/fit.tcl
	cp build/signoff/mazclk.sim.model/spec/model/tt/fit.tcl tests/cases/fit_tt.tcl

# every block's shortest bench at the crossings of the ranges, run by hand
CROSSINGS := ss_cold,ff_hot_low,ss_passive_low,ff_passive_high
crossings: setup netlist osdi
	-$(SIGNOFF) sim bench/crossings.toml vco --corner $(CROSSINGS) -j 4
	-$(SIGNOFF) sim bench/crossings.toml cp --corner $(CROSSINGS) -j 4
	-$(SIGNOFF) sim bench/crossings.toml outbuf --corner $(CROSSINGS) -j 4
	-$(SIGNOFF) sim bench/crossings.toml pfd --corner $(CROSSINGS) -j 4
	-$(SIGNOFF) sim bench/crossings.toml divider --corner $(CROSSINGS) -j 4
	-$(SIGNOFF) sim bench/crossings.toml pm --corner $(CROSSINGS) -j 4

# every channel and every band at each corner, run by hand; the table is
# written from the run folders whenever the simulation itself ran
SWEEPS := build/signoff/mazclk.sim
sweep-channels: setup netlist osdi
	-$(SIGNOFF) sim bench/sweeps.toml sweep_channels --corner tt,ss,ff -j 3
	$(PYTHON) -m mazclk.sweep report channels --runs $(SWEEPS).sweep_channels/spec/sweep_channels \
	    --out doc/sweeps/channels.md --command "make sweep-channels"

sweep-bands: setup netlist osdi
	-$(SIGNOFF) sim bench/sweeps.toml sweep_bands --corner tt,ss,ff -j 3
	$(PYTHON) -m mazclk.sweep report bands --runs $(SWEEPS).sweep_bands/spec/sweep_bands \
	    --out doc/sweeps/bands.md --command "make sweep-bands"

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench: setup netlist osdi
	$(SIGNOFF) sim signoff/mazclk.toml $(BENCH) --corner $(CORNER)

# a design bench with no row: make design BENCH=divider CORNER=ss
design: setup netlist
	$(SIGNOFF) sim bench/design.toml $(BENCH) --corner $(CORNER)

plots: setup netlist
	$(SIGNOFF) sim signoff/mazclk.toml vco --corner tt
	$(PYTHON) model/plot_tuning.py build/signoff/mazclk.sim.vco/spec/vco/tt

# ============================================================================
# Tests: measurement code, then every sign-off configuration
# ============================================================================
test: pytest signoff

pytest: setup osdi
	$(PYTHON) -m pytest -q tests

# The transistor loop of mazclk.toml sets CI's wall time, so the smaller
# configurations run beside it on two cores, each into its own log.
MAIN_CONFIG := signoff/mazclk.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: setup netlist osdi
	@test -f "$(MAIN_CONFIG)" || { echo "no $(MAIN_CONFIG)"; exit 1; }
	@mkdir -p build/log
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	    log=build/log/$$(basename $$config .toml).log; \
	    $(SIGNOFF) run $$config -j 2 > $$log 2>&1 & pids="$$pids $$!:$$config:$$log"; \
	done; \
	echo "== $(SIGNOFF) run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	for entry in $$pids; do \
	    pid=$${entry%%:*}; rest=$${entry#*:}; config=$${rest%%:*}; log=$${rest#*:}; \
	    wait $$pid || status=1; \
	    echo "== $(SIGNOFF) run $$config -j 2"; cat $$log; \
	done; exit $$status

clean:
	rm -rf build/netlist build/osdi build/signoff build/work
