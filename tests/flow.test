# ------------------------------------------------------------------------------
# flow.test -- report reading of the OpenROAD flow script
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] flow run.tcl]
set tclsh  [info nameofexecutable]
source $script

proc case_path {name} {
    return [file join $::here cases $name]
}

# The message of a refused read, with the case folder cut away.
proc refusal {command args} {
    if {![catch {flow::$command {*}$args} message]} {
        return "read: $message"
    }
    return [string map [list "[file join $::here cases]/" ""] $message]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test slacks-1.1 {setup and hold from a timing report} -body {
    flow::slacks [case_path flow_timing.rpt]
} -result {0.417 0.052}

test size-1.1 {cells and die} -body {
    flow::size [case_path flow_timing.rpt]
} -result {198 80.0 80.0}

test violations-1.1 {DRC, last antenna count, slew, fanout and cap} -body {
    flow::violations [case_path flow_route.json] [case_path flow_finish.rpt]
} -result 12

test variables-1.1 {print targets of the flow} -body {
    flow::make_variables "RESULTS_DIR: /w/results\nSLOW_LIB_FILES: /pdk/ss.lib \n" \
        {SLOW_LIB_FILES RESULTS_DIR}
} -result {SLOW_LIB_FILES /pdk/ss.lib RESULTS_DIR /w/results}

# ------------------------------------------------------------------------------
# Refused reports
# ------------------------------------------------------------------------------

test refused-1.1 {slack that is no number} -body {
    refusal slacks [case_path flow_timing_garbled.rpt]
} -result "flow_timing_garbled.rpt holds no number for setup slack: 'INF'"

test refused-1.2 {missing timing report} -body {
    refusal slacks [case_path flow_timing_missing.rpt]
} -result "missing report flow_timing_missing.rpt"

test refused-1.3 {two worst slacks} -body {
    refusal slacks [case_path flow_timing_twice.rpt]
} -result "flow_timing_twice.rpt holds 2 values for setup slack, not one"

test refused-1.4 {constraints with findings} -body {
    refusal slacks [case_path flow_timing_unconstrained.rpt]
} -result "flow_timing_unconstrained.rpt: check_setup has 1 findings on the constraints"

test refused-1.5 {violation count that is no count} -body {
    refusal violations [case_path flow_route.json] [case_path flow_finish_garbled.rpt]
} -result "flow_finish_garbled.rpt holds no count for max slew violations: 0.5"

test refused-1.6 {missing route metrics} -body {
    refusal violations [case_path flow_route_missing.json] [case_path flow_finish.rpt]
} -result "missing report flow_route_missing.json"

test refused-1.7 {count absent from the final report} -body {
    refusal violations [case_path flow_route.json] [case_path flow_timing.rpt]
} -result "flow_timing.rpt holds 0 values for max slew violations, not one"

test refused-1.8 {variable the flow does not print} -body {
    refusal make_variables "RESULTS_DIR: /w/results\n" {LOG_DIR}
} -result "the flow does not say LOG_DIR"

# The run stops before the flow when the flow is not there.
test refused-2.1 {run without the flow} -body {
    set status [catch {exec env FLOW_HOME=/nonexistent $tclsh $script 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {flow: FLOW_HOME names no folder}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
