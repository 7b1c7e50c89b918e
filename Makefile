# ------------------------------------------------------------------------------
# Makefile -- build, function bench and sign-off of MYSCAD
# ------------------------------------------------------------------------------

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
# One ngspice run takes a core and a whole-DAC run holds about 3.2 GB, so the
# job count follows the machine's cores and available memory, and stops at
# four. Whole-DAC runs are bound by memory bandwidth: in the CI runs a ramp
# run took 28 ms of CPU an iteration with four runs side by side and 37 ms
# with six, so two more jobs bought an eighth more throughput for a third more
# CPU, and the sign-off would no longer fit its 200 core-minutes.
MACHINE_JOBS := $(shell cores=$$(nproc); \
                  memory=$$(awk '/^MemAvailable:/ {print int($$2 / 3300000)}' /proc/meminfo); \
                  jobs=$$(( cores < memory ? cores : memory )); \
                  jobs=$$(( jobs < 4 ? jobs : 4 )); \
                  echo $$(( jobs > 1 ? jobs : 1 )))
SIGNOFF_JOBS ?= $(MACHINE_JOBS)
JOBS         ?= $(MACHINE_JOBS)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GENERATED := spice/array.spice spice/frontend.spice benches/units.sp \
             $(wildcard benches/stimulus/*.inc)

.PHONY: all build function check tests signoff logic-bench flow-bench tolerance cost timing \
        dsr-sweep crossings cost-table clean

all: function

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The typed netlists are committed; rebuilding them must leave them unchanged.

build: layout
	$(TCLSH) tools/array.tcl
	$(TCLSH) tools/frontend.tcl
	$(TCLSH) tools/stimulus.tcl
	$(TCLSH) tools/static_code.tcl
	$(TCLSH) tools/units.tcl
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic draws the tile into build/layout (tile.mag, its subcells, tile.gds).
# The script empties that folder first, so tile.gds exists only after a whole
# run; Magic itself exits 0 on a script error. The plot is outside CI.

MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout tile-plot plots

layout:
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl < /dev/null > build/layout.log 2>&1 \
	    || { cat build/layout.log; exit 1; }
	@test -f build/layout/tile.gds || { cat build/layout.log; echo "layout: tile.gds not written" >&2; exit 1; }
	@grep '^tile:' build/layout.log

tile-plot: layout
	$(KLAYOUT) -zz -r layout/plot.py

# Datasheet plots from the last sign-off run and supply sweep, outside CI; the
# plotting packages go into a virtual environment under build/.
PLOT_RUN    ?= build/signoff/myscad/spec
PLOT_LABEL  ?= last sign-off run
SWEEP_RUN   ?= build/sweeps/dsr/spec
SWEEP_LABEL ?= last make dsr-sweep

plots:
	test -x build/plot-venv/bin/python || python3 -m venv build/plot-venv
	build/plot-venv/bin/pip install -q matplotlib numpy
	build/plot-venv/bin/python tools/plots.py $(PLOT_RUN) "$(PLOT_LABEL)" \
	    $(SWEEP_RUN) "$(SWEEP_LABEL)"

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

function: build
	$(SIGNOFF) sim signoff/myscad.toml function --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: build tests signoff

# Every test runs, even after one fails. The dsr deck runs beside the block
# benches, which take the other jobs.
BLOCK_JOBS := $(shell echo $$(( $(MACHINE_JOBS) > 2 ? $(MACHINE_JOBS) - 1 : 1 )))

tests:
	@status=0; \
	$(TCLSH) tests/measure.test || status=1; \
	$(TCLSH) tests/units.test || status=1; \
	$(TCLSH) tests/tile_units.test || status=1; \
	$(TCLSH) tests/cases/frontend_edges.tcl || status=1; \
	$(TCLSH) tests/linearity.test || status=1; \
	$(TCLSH) tests/frontend_rtl.test || status=1; \
	$(TCLSH) tests/model.test || status=1; \
	$(TCLSH) tests/model_bench.test || status=1; \
	$(TCLSH) tests/flow.test || status=1; \
	$(TCLSH) tests/cost.test || status=1; \
	$(TCLSH) tests/dsr_quiet.tcl & quiet=$$!; \
	BLOCK_JOBS=$(BLOCK_JOBS) $(TCLSH) tests/blocks.tcl || status=1; \
	wait $$quiet || status=1; \
	exit $$status

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; \
	    echo "--- pending in signoff/pending"; cat signoff/pending; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# The sign-off runs both as command benches; the flow takes about two minutes
# on two cores.

logic-bench:
	$(TCLSH) tools/logic.tcl build/logic

flow-bench:
	$(TCLSH) flow/run.tcl

# ------------------------------------------------------------------------------
# Studies, outside CI
# ------------------------------------------------------------------------------
# Tolerance: every deck that runs at the configuration's reltol, at tt at
# reltol 8e-4 and 4e-4; the decks that set their own reltol are turned away by
# tools/tolerance.tcl. Cost: the settle deck at tt and slow. Each run goes
# through signoff sim, on one core and, for a whole-DAC deck, about 3 GB.

STUDY     := build/study
STUDIED   := settle glitch feedthrough frontend
STUDY_RUN := sh -c 'tclsh tools/tolerance.tcl $$0 $$1 $$2 \
             $(STUDY)/$$0_$$1_$$2 > $(STUDY)/$$0_$$1_$$2.out 2>&1'

tolerance:
	@mkdir -p $(STUDY)
	@for bench in $(STUDIED); do for reltol in 8e-4 4e-4; do \
	     echo $$bench tt $$reltol; done; done | xargs -P $(JOBS) -L 1 $(STUDY_RUN); \
	 status=$$?; cat $(STUDY)/*.out; exit $$status

# Wall and CPU time of every run of the last sign-off, from ngspice's timers.
cost-table:
	$(TCLSH) tools/cost.tcl build/signoff/myscad

cost:
	@mkdir -p $(STUDY)
	@printf "settle tt 4e-4\nsettle slow 4e-4\n" | xargs -P 2 -L 1 $(STUDY_RUN); \
	 status=$$?; cat $(STUDY)/settle_*.out; exit $$status

# Timing: the settle bench with every bit 22, 18, 14 and 10 ns ahead of the
# rising edge for the setup time and the clock-to-output delay, and the
# function bench with the data changing 0.25, 0.5 and 1 ns after the edge
# before for the hold time, at slow and fast. The point at 0.05 ns brackets
# the hold time from below, so the target fails unless it misses the function
# row. Supply rejection: code 128 with DVDD ripple at 2, 4, 7, 10, 14 and 19
# periods in 39 clock periods, 1.03 to 9.74 MHz, at tt. Each whole-DAC run
# holds about 3 GB.

SWEEPS := build/sweeps

timing: build
	@mkdir -p $(SWEEPS)
	$(SIGNOFF) sim signoff/myscad.toml settle --corner slow,fast --at data_ns=3,7,11,15 \
	    -j $(JOBS) --out $(SWEEPS)/setup > $(SWEEPS)/setup.out 2>&1; \
	 status=$$?; cat $(SWEEPS)/setup.out; exit $$status
	$(SIGNOFF) sim signoff/myscad.toml function --corner slow,fast --at data_ns=-24.75,-24.5,-24 \
	    -j $(JOBS) --out $(SWEEPS)/hold > $(SWEEPS)/hold.out 2>&1; \
	 status=$$?; cat $(SWEEPS)/hold.out; exit $$status
	-$(SIGNOFF) sim signoff/myscad.toml function --corner slow,fast --at data_ns=-24.95 \
	    -j $(JOBS) --out $(SWEEPS)/hold_short > $(SWEEPS)/hold_short.out 2>&1
	cat $(SWEEPS)/hold_short.out
	grep -q "^row function, missed" $(SWEEPS)/hold_short.out

dsr-sweep: build
	@mkdir -p $(SWEEPS)
	$(SIGNOFF) sim signoff/myscad.toml dsr_sweep --corner tt --at ripple_periods=2,4,7,10,14,19 \
	    -j $(JOBS) --out $(SWEEPS)/dsr > $(SWEEPS)/dsr.out 2>&1; \
	 status=$$?; cat $(SWEEPS)/dsr.out; exit $$status

# Crossings: each block's shortest bench at the crossings of the supply,
# temperature and passive ranges. The units bench reads the schematic's
# cascodes by name; the others run on the extracted tile.

CROSSINGS := ss_hot ff_low_hot ss_avdd_low ss_dvdd_low ff_avdd_low ff_dvdd_low \
             ss_passives_low ff_passives_high
CROSSED   := frontend string feedthrough bias startup units
CROSS_RUN := sh -c 'flag=; [ $$0 = units ] && flag=--schematic; \
             $(SIGNOFF) sim studies/crossings.toml $$0 --corner $$1 $$flag \
             --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; \
             status=$$?; tail -n 3 build/crossings/$$0_$$1.log; exit $$status'

crossings: layout
	@mkdir -p build/crossings
	@for bench in $(CROSSED); do for corner in $(CROSSINGS); do \
	     echo $$bench $$corner; done; done | xargs -P $(JOBS) -L 1 $(CROSS_RUN)

clean:
	rm -rf build
