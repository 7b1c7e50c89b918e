# ------------------------------------------------------------------------------
# frontend_edges.tcl -- test: the frontend bench's edge search
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set root    [file normalize [file join $here .. ..]]
set config  tests/cases/frontend_edges.toml
set deck    [file join $here frontend_edges.sp]
set bench   [file join $root benches frontend.sp]
set base    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    frontend_edges.[pid]]
cd $root

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc analysis {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\n* Analysis\n" $text]
    if {$start < 0} {
        error "$path has no Analysis section"
    }
    return [string range $text $start end]
}

# Runs the case through signoff sim and returns its exit status, its output
# and the failed measures that ngspice logged.
proc simulate {name args} {
    global config base
    set folder [file join $base $name]
    set status 0
    if {[catch {exec signoff sim $config frontend_edges --corner tt {*}$args \
            --out $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set failed {}
    foreach log [glob -nocomplain [file join $folder spec frontend_edges * run.log]] {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*meas tran (\S+) .* failed!$} $line -> measure]} {
                lappend failed $measure
            }
        }
        close $channel
    }
    return [list $status $output [lsort -unique $failed]]
}

proc figure {output name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?:: |, )$name=($number)(?:,|\$|\n)" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test edges-1.1 {the case runs the bench's own analysis} -body {
    expr {[analysis $deck] eq [analysis $bench]}
} -result 1

proc figures {output names} {
    return [lmap name $names {format %.3f [figure $output $name]}]
}

set timing {stb_lead_on_ns stb_lag_off_ns nonoverlap_ns clk_to_stb_ns clk_to_latch_open_ns}

test edges-1.2 {every edge present: known figures} -body {
    lassign [simulate intact] status output failed
    list $status $failed [figures $output $timing]
} -result {0 {} {0.403 0.707 0.249 1.106 1.350}}

test edges-1.3 {near and far cell, latch and latch_n traded: every worst from the other source} -body {
    lassign [simulate swapped --at swap=1] status output failed
    list $status $failed [figures $output $timing]
} -result {0 {} {0.403 0.707 0.249 0.806 1.350}}

test edges-1.4 {latch opens early: the turn-off side sets the nonoverlap} -body {
    lassign [simulate open_early --at open_early=1] status output failed
    list $status $failed [figures $output $timing]
} -result {0 {} {0.403 0.707 0.104 1.106 0.950}}

test edges-1.5 {latch opens early, sources traded} -body {
    lassign [simulate open_early_swapped --at open_early=1 --at swap=1] status output failed
    list $status $failed [figures $output $timing]
} -result {0 {} {0.403 0.707 0.104 0.806 0.950}}

# ------------------------------------------------------------------------------
# Missing edges
# ------------------------------------------------------------------------------

test edges-2.1 {STBB misses both edges of one period at the far cell: the run fails} -body {
    lassign [simulate held_stbb --at held_stbb=1] status output failed
    list $status $failed
} -result {1 {strobe_off strobe_on}}

test edges-2.2 {STB misses both edges of one period at the far cell: the run fails} -body {
    lassign [simulate held_stb --at held_stb=1] status output failed
    list $status $failed
} -result {1 {stb_off stb_on}}

test edges-2.3 {STBB misses both edges of one period at the near cell: the run fails} -body {
    lassign [simulate held_near_stbb --at held_near_stbb=1] status output failed
    list $status $failed
} -result {1 {strobe_off_near strobe_on_near}}

test edges-2.4 {STB misses both edges of one period at the near cell: the run fails} -body {
    lassign [simulate held_near_stb --at held_near_stb=1] status output failed
    list $status $failed
} -result {1 {stb_off_near stb_on_near}}

test edges-2.5 {latch_n misses both edges of one period: the run fails} -body {
    lassign [simulate held_latch_n --at held_latch_n=1] status output failed
    list $status $failed
} -result {1 {latch_n_close latch_n_open}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed == 0} { file delete -force $base }
exit [expr {$failed > 0}]
