# ------------------------------------------------------------------------------
# timing.tcl -- routed frontend timed at one corner
# ------------------------------------------------------------------------------

foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_LIBERTY TIMING_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is unset"
        exit 1
    }
}
foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_LIBERTY} {
    if {![file readable $::env($name)]} {
        puts stderr "timing: $name names no readable file: $::env($name)"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Design and corner
# ------------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
# Fill and well taps are left out of the cell count.

set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
        incr cells
    }
}
set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
set die_width  [expr {double([$die dx]) / $micron}]
set die_height [expr {double([$die dy]) / $micron}]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set report $::env(TIMING_REPORT)
set channel [open $report w]
puts $channel "liberty $::env(TIMING_LIBERTY)"
puts $channel "cells $cells"
puts $channel [format "die %.2f x %.2f um" $die_width $die_height]
close $channel

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} \
    -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} \
    -format full_clock_expanded >> $report

# Every check_setup finding, such as an unconstrained endpoint, is a line that
# begins with "Warning:".
with_output_to_variable setup_findings { check_setup -verbose }
set findings [regexp -all -line {^Warning:} $setup_findings]
set channel [open $report a]
puts -nonewline $channel $setup_findings
puts $channel "constraint findings $findings"
close $channel

# ------------------------------------------------------------------------------
# Worst slacks
# ------------------------------------------------------------------------------
# A latch that borrows has a setup slack of 0 by convention, and its margin
# shows at the path ends beyond it, so the worst setup slack leaves it out.

proc worst_slack {min_max} {
    set worst ""
    set borrowing 0
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 100000 \
            -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set slack [sta::time_sta_ui [$end slack]]
        if {$min_max eq "max" && [$end is_latch_check] && $slack == 0.0} {
            incr borrowing
            continue
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return [list $worst $borrowing]
}

lassign [worst_slack max] setup borrowing
lassign [worst_slack min] hold

# No path leaves the figure empty, which flow/run.tcl refuses.
set channel [open $report a]
puts $channel "latches borrowing $borrowing"
foreach {min_max slack} [list max $setup min $hold] {
    if {$slack ne ""} {
        set slack [format %.3f $slack]
    }
    puts $channel "worst slack $min_max $slack"
}
close $channel
