# ------------------------------------------------------------------------------
# tile_units.tcl -- unit currents of one tile from its code sweep
# ------------------------------------------------------------------------------

namespace eval tile_units {
    variable codes          17
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc tile_units::fail {message} {
    return -code error -errorcode {TILE_UNITS} $message
}

# ------------------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------------------
# wrdata with wr_vecnames: a header, then one row a code. The columns code
# and total are read by name; total is the current into IOUT.

proc tile_units::load {path} {
    variable codes
    variable number_pattern

    if {![file isfile $path]} {
        fail "no sweep file $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name {code total} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path: missing column $name"
        }
        lappend columns $index
    }
    lassign $columns code_index total_index

    set rows [lrange $lines 1 end]
    if {[llength $rows] != $codes} {
        fail "$path: [llength $rows] rows, not $codes codes"
    }
    set totals {}
    set expected 0
    foreach line $rows {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path: row $expected does not parse"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                fail "$path: row $expected does not parse"
            }
        }
        # Read numbers with scan, since expr takes a leading zero as octal.
        set code [scan [lindex $fields $code_index] %g]
        if {abs($code - $expected) > 1e-6} {
            fail "$path: row $expected holds code $code"
        }
        lappend totals [scan [lindex $fields $total_index] %g]
        incr expected
    }
    return $totals
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Code n + 1 turns on one cell more than code n, so each step of the total is
# one unit current.

proc tile_units::figures {path} {
    set totals [load $path]
    set units {}
    foreach previous [lrange $totals 0 end-1] next [lrange $totals 1 end] {
        lappend units [expr {$next - $previous}]
    }
    set mean [expr {[tcl::mathop::+ {*}$units] / double([llength $units])}]
    if {$mean <= 0} {
        fail "$path: the mean unit current is zero or negative"
    }
    set spread [expr {([tcl::mathfunc::max {*}$units] - [tcl::mathfunc::min {*}$units]) / $mean * 100}]
    return [list unit_ua [expr {$mean * 1e6}] spread_pct $spread]
}

proc tile_units::main {arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: tclsh tile_units.tcl SWEEP_FILE"
    }
    foreach {name value} [figures [lindex $arguments 0]] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tile_units::main $::argv} message]} {
        puts stderr "tile_units: $message"
        exit 1
    }
    exit 0
}
