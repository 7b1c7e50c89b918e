# ------------------------------------------------------------------------------
# cost.tcl -- wall and CPU time of each sign-off run
# ------------------------------------------------------------------------------

namespace eval cost {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # ngspice's own timers; the last four are CPU seconds of the process
    variable wall_line  {Total elapsed time \(seconds\)}
    variable cpu_lines  {
        {Netlist loading time}
        {Subckt and Param expansion time}
        {Netlist parsing time}
        {Total analysis time \(seconds\)}
    }
}

proc cost::fail {message} {
    return -code error -errorcode {COST} $message
}

# ------------------------------------------------------------------------------
# One ngspice log
# ------------------------------------------------------------------------------
# A log holds one block of statistics for each rusage all; the last block
# counts, since the timers add up over the run.

proc cost::last_value {text label path} {
    variable number
    set found [regexp -all -inline -line "^\\s*$label\\s*=\\s*($number)\\s*\$" $text]
    if {![llength $found]} {
        fail "$path: no line '[string map {\\( ( \\) )} $label]'"
    }
    return [scan [lindex $found end] %g]
}

proc cost::read_log {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc cost::log_times {text path} {
    variable wall_line
    variable cpu_lines

    set wall [last_value $text $wall_line $path]
    set cpu 0.0
    foreach label $cpu_lines {
        set cpu [expr {$cpu + [last_value $text $label $path]}]
    }
    return [list $wall $cpu]
}

# ------------------------------------------------------------------------------
# Runs of a sign-off folder
# ------------------------------------------------------------------------------
# FOLDER/spec/BENCH/RUN holds each run; a command bench may leave several
# ngspice logs in one run, which add up. A run with no ngspice log (Icarus, the
# flow) is counted apart.

proc cost::runs {folder} {
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        fail "no folder $spec"
    }
    set benches [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d [file join $spec *]]] {
        set bench [file tail $bench_folder]
        foreach run_folder [lsort [glob -nocomplain -type d [file join $bench_folder *]]] {
            set wall 0.0
            set cpu  0.0
            set logs 0
            foreach log [lsort [glob -nocomplain -type f [file join $run_folder *.log]]] {
                set text [read_log $log]
                if {![regexp -line {^\s*Total elapsed time} $text]} continue
                lassign [log_times $text $log] log_wall log_cpu
                set wall [expr {$wall + $log_wall}]
                set cpu  [expr {$cpu + $log_cpu}]
                incr logs
            }
            dict lappend benches $bench [list [file tail $run_folder] $logs $wall $cpu]
        }
    }
    if {![dict size $benches]} {
        fail "$spec holds no bench folder"
    }
    return $benches
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc cost::summary {runs} {
    set timed [lmap run $runs {expr {[lindex $run 1] > 0 ? $run : [continue]}}]
    set count [llength $runs]
    if {![llength $timed]} {
        return [dict create runs $count timed 0]
    }
    set walls [lmap run $timed {lindex $run 2}]
    set cpus  [lmap run $timed {lindex $run 3}]
    return [dict create runs $count timed [llength $timed] \
        wall_least [tcl::mathfunc::min {*}$walls] wall_most [tcl::mathfunc::max {*}$walls] \
        cpu_least  [tcl::mathfunc::min {*}$cpus]  cpu_most  [tcl::mathfunc::max {*}$cpus] \
        cpu_total  [tcl::mathop::+ {*}$cpus]]
}

proc cost::table {folder} {
    set lines [list [format "%-12s %5s %15s %15s %12s" bench runs wall_s_per_run cpu_s_per_run cpu_minutes]]
    set total 0.0
    dict for {bench runs} [runs $folder] {
        set summary [summary $runs]
        if {[dict get $summary timed] == 0} {
            lappend lines [format "%-12s %5d %15s %15s %12s" $bench [dict get $summary runs] - - -]
            continue
        }
        set total [expr {$total + [dict get $summary cpu_total]}]
        lappend lines [format "%-12s %5d %15s %15s %12.1f" $bench [dict get $summary runs] \
            [format "%.0f-%.0f" [dict get $summary wall_least] [dict get $summary wall_most]] \
            [format "%.0f-%.0f" [dict get $summary cpu_least] [dict get $summary cpu_most]] \
            [expr {[dict get $summary cpu_total] / 60.0}]]
    }
    lappend lines [format "%-12s %5s %15s %15s %12.1f" total "" "" "" [expr {$total / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/cost.tcl FOLDER"
        exit 1
    }
    if {[catch {puts [cost::table [lindex $argv 0]]} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
