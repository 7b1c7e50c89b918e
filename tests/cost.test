# ------------------------------------------------------------------------------
# cost.test -- known answers for the run cost table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools cost.tcl]
source [file join $here cases cost_logs.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary cost-test-[pid]]

proc near {expected actual} {
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-9 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch near near

proc tree {name runs} {
    global folder
    set top [file join $folder $name]
    file delete -force $top
    foreach {bench run log text} $runs {
        cost_logs::write [file join $top spec $bench $run $log] $text
    }
    return $top
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Run small costs 1 + 10 + 2 + 80 = 93 s of CPU in 100 s, run big
# 0.5 + 15 + 3.5 + 270 = 289 s in 300 s; bench alpha lists the small run
# first and beta the big one, so the least and most are found in both orders.

set known [tree known [list \
    alpha a_small run.log [cost_logs::block 100 1 10 2 80] \
    alpha b_big   run.log [cost_logs::block 300 0.5 15 3.5 270] \
    beta  a_big   run.log [cost_logs::block 300 0.5 15 3.5 270] \
    beta  b_small run.log [cost_logs::block 100 1 10 2 80] \
    logic tt      run.log "iverilog run, no statistics"]]

foreach bench {alpha beta} {
    test cost-$bench-range "least and most of $bench's runs" -match near -body {
        set summary [cost::summary [dict get [cost::runs $known] $bench]]
        list [dict get $summary runs] [dict get $summary wall_least] [dict get $summary wall_most] \
            [dict get $summary cpu_least] [dict get $summary cpu_most] [dict get $summary cpu_total]
    } -result {2 100 300 93 289 382}
}

test cost-untimed "a run without ngspice statistics is counted but not timed" -body {
    set summary [cost::summary [dict get [cost::runs $known] logic]]
    list [dict get $summary runs] [dict get $summary timed]
} -result {1 0}

test cost-table "table rows and total in CPU minutes" -body {
    set lines [split [cost::table $known] \n]
    list [regexp -inline {\S+$} [lindex $lines 1]] [lindex [lindex $lines 1] 2] \
        [lindex [lindex $lines 3] 2] [regexp -inline {\S+$} [lindex $lines end]]
} -result {6.4 100-300 - 12.7}

# A command bench writes several ngspice logs in one run; they add up.
test cost-logs-add "two logs in one run add up" -match near -body {
    set top [tree logs [list \
        model tt_sample_1 static.log [cost_logs::block 40 0.2 12 1.8 20] \
        model tt_sample_1 step.log   [cost_logs::block 90 0.3 13 2.7 70]]]
    set run [lindex [dict get [cost::runs $top] model] 0]
    lrange $run 1 end
} -result {2 130 120}

# The timers add up over a run, so the last block of rusage all counts.
test cost-last-block "the last statistics block counts" -match near -body {
    set top [tree twice [list settle tt run.log \
        "[cost_logs::block 10 0.1 1 0.9 5]\n[cost_logs::block 150 0.2 15 3 120]"]]
    lrange [lindex [dict get [cost::runs $top] settle] 0] 2 3
} -result {150 138.2}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test cost-no-folder "a missing folder fails" -body {
    cost::table [file join $folder absent]
} -returnCodes error -match glob -result "no folder *"

test cost-empty "a folder with no bench fails" -body {
    file mkdir [file join $folder empty spec]
    cost::table [file join $folder empty]
} -returnCodes error -match glob -result "*holds no bench folder"

test cost-no-analysis "a log without its analysis time fails" -body {
    set text [string map {"Total analysis time" "Total analysys time"} [cost_logs::block 100 1 10 2 80]]
    cost::table [tree cut [list settle tt run.log $text]]
} -returnCodes error -match glob -result "*no line 'Total analysis time (seconds)'"

test cost-garbled-number "a timer that is not a number fails" -body {
    set text [string map {"expansion time = 10" "expansion time = ten"} [cost_logs::block 100 1 10 2 80]]
    cost::table [tree garbled [list settle tt run.log $text]]
} -returnCodes error -match glob -result "*no line 'Subckt and Param expansion time'"

file delete -force $folder
cleanupTests
