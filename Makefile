# ------------------------------------------------------------------------------
# Makefile -- build, function bench and sign-off of MYSCAD
# ------------------------------------------------------------------------------

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
# one whole-DAC run holds about 3.1 GB
SIGNOFF_JOBS ?= 6
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GENERATED := spice/array.spice $(wildcard benches/stimulus/*.inc)

.PHONY: all build function check tests signoff tolerance cost clean

all: function

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The typed netlists are committed; rebuilding them must leave them unchanged.

build:
	$(TCLSH) tools/array.tcl
	$(TCLSH) tools/stimulus.tcl
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

function: build
	$(SIGNOFF) sim signoff/myscad.toml function --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: build tests signoff

# The dsr deck and the block benches run side by side, six runs in all.
tests:
	$(TCLSH) tests/measure.test
	@$(TCLSH) tests/dsr_quiet.tcl & quiet=$$!; \
	 BLOCK_JOBS=5 $(TCLSH) tests/blocks.tcl; blocks=$$?; \
	 wait $$quiet; quiet_status=$$?; \
	 test $$blocks -eq 0 && test $$quiet_status -eq 0

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; \
	    echo "--- pending in signoff/pending"; cat signoff/pending; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Studies, outside CI
# ------------------------------------------------------------------------------
# Tolerance: every deck at tt at reltol 8e-4 and 4e-4. Cost: the settle deck
# at tt and slow. Each run takes one core and about 3 GB.

STUDY     := build/study
JOBS      ?= 6
STUDIED   := function settle glitch ramp dsr supply power feedthrough
STUDY_RUN := sh -c 'tclsh tools/tolerance.tcl $$0 $$1 $$2 \
             $(STUDY)/$$0_$$1_$$2 > $(STUDY)/$$0_$$1_$$2.out 2>&1'

tolerance:
	@mkdir -p $(STUDY)
	@for bench in $(STUDIED); do for reltol in 8e-4 4e-4; do \
	     echo $$bench tt $$reltol; done; done | xargs -P $(JOBS) -L 1 $(STUDY_RUN)
	@cat $(STUDY)/*.out

cost:
	@mkdir -p $(STUDY)
	@printf "settle tt 4e-4\nsettle slow 4e-4\n" | xargs -P 2 -L 1 $(STUDY_RUN)
	@cat $(STUDY)/settle_*.out

clean:
	rm -rf build
