# ------------------------------------------------------------------------------
# config.mk -- ORFS configuration of the frontend logic
# ------------------------------------------------------------------------------

# The flow runs in $FLOW_HOME, so paths count from the project's root, found
# from this file's place.
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = frontend
export DESIGN_NICKNAME = frontend
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/frontend.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export LATCH_MAP_FILE = $(PROJECT_ROOT)/flow/latch_map.v

# ------------------------------------------------------------------------------
# Work area
# ------------------------------------------------------------------------------

export WORK_HOME    = $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT = base
export NUM_CORES    = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless it is given both. The slow library
# is the slowest at or below the 1.62 V supply minimum (colder is slower
# there); the fast one is the fastest at the top of the range.

SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The 76 pins need the perimeter more than the cells need the core.

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
# Synthesis, ports and clock tree
# ------------------------------------------------------------------------------
# The flow finds the period in the SDC by a pattern that misses one held in a
# variable, so it is given here.
#
# The default port buffer is a delay cell, which put 3 ns into the strobe. The
# default tree put 1.3 ns of clkbuf_16 ahead of the latches against a pin hold
# of 1 ns, and delay buffers into the strobe's branch to match the latches,
# which let the lines move before the strobe was off. Small buffers and no
# insertion-delay balancing keep both short.

export ABC_CLOCK_PERIOD_IN_PS = 50000

export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets \
                           -buf_list sky130_fd_sc_hd__clkbuf_2 \
                           -no_insertion_delay -dont_use_dummy_load
