# ------------------------------------------------------------------------------
# frontend_edges.tcl -- test: a missing strobe edge fails the frontend bench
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

proc near {value expected} {
    return [expr {abs($value - $expected) < 0.0002}]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test edges-1.1 {the case runs the bench's own analysis} -body {
    expr {[analysis $deck] eq [analysis $bench]}
} -result 1

test edges-1.2 {every edge present: known figures} -body {
    lassign [simulate intact] status output failed
    list $status $failed \
        [near [figure $output stb_lead_on_ns] 0.503] \
        [near [figure $output stb_lag_off_ns] 0.707] \
        [near [figure $output nonoverlap_ns]  0.449] \
        [near [figure $output clk_to_stb_ns]  1.106]
} -result {0 {} 1 1 1 1}

test edges-1.3 {STBB misses both edges of one period: the run fails} -body {
    lassign [simulate held_stbb --at held_stbb=1] status output failed
    list $status $failed
} -result {1 {strobe_off strobe_on}}

test edges-1.4 {STB misses both edges of one period: the run fails} -body {
    lassign [simulate held_stb --at held_stb=1] status output failed
    list $status $failed
} -result {1 {stb_off stb_on}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed == 0} { file delete -force $base }
exit [expr {$failed > 0}]
