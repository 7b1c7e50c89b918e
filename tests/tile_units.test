# ------------------------------------------------------------------------------
# tile_units.test -- known answers for the tile's unit currents
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools measure.tcl]
set tclsh  [info nameofexecutable]
source $script

# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary tile-units-test-[pid]]
file mkdir $folder

# Totals from an offset and a list of 16 unit currents, in amperes, written as
# wrdata writes them: the sweep scale first.
proc sweep {name offset units {header "v-sweep code total"}} {
    set path [file join $::folder $name.txt]
    set channel [open $path w]
    puts $channel " $header"
    set total $offset
    puts $channel [format " %.10e %.10e %.10e" 0.0 0.0 $total]
    set code 0
    foreach unit $units {
        incr code
        set total [expr {$total + $unit}]
        puts $channel [format " %.10e %.10e %.10e" $code $code $total]
    }
    close $channel
    return $path
}

proc units {args} {
    set units [lrepeat 16 4e-6]
    foreach {index value} $args {
        lset units $index $value
    }
    return $units
}

# Rewrites a sweep file's lines through a script on the list lines.
proc rewrite {path script} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [eval $script]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc run {path} {
    set status 0
    if {[catch {exec $::tclsh $::script tile_units $path 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        set output [lindex [split $output \n] 0]
    }
    return [list $status $output]
}

proc near {expected actual} {
    foreach {name value} $expected {actual_name actual_value} $actual {
        if {$name ne $actual_name || abs($actual_value - $value) > 1e-6 * max(1.0, abs($value))} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch near near

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test figures-1.1 {largest unit before the smallest, offset at code 0} -body {
    measure::tile_units [sweep high_first 1e-6 [units 3 4.02e-6 11 3.98e-6]]
} -match near -result {unit_ua 4.0 spread_pct 1.0}

test figures-1.2 {smallest unit before the largest} -body {
    measure::tile_units [sweep low_first 1e-6 [units 3 3.98e-6 11 4.02e-6]]
} -match near -result {unit_ua 4.0 spread_pct 1.0}

test figures-1.3 {a dead cell and a double one} -body {
    measure::tile_units [sweep dead_double 0 [units 5 0 6 8e-6]]
} -match near -result {unit_ua 4.0 spread_pct 200.0}

test figures-1.4 {equal units give no spread} -body {
    measure::tile_units [sweep equal 2e-6 [units]]
} -match near -result {unit_ua 4.0 spread_pct 0.0}

test figures-1.5 {falling totals refused} -body {
    measure::tile_units [sweep falling 0 [lrepeat 16 -4e-6]]
} -returnCodes error -match glob -result {*zero or negative*}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test input-1.1 {missing file} -body {
    measure::tile_units [file join $folder absent.txt]
} -returnCodes error -match glob -result {no waveform file*}

test input-1.2 {missing column} -body {
    measure::tile_units [sweep no_total 0 [units] "v-sweep code current"]
} -returnCodes error -match glob -result {*missing column total}

test input-1.3 {garbled row} -body {
    set path [sweep garbled 0 [units]]
    rewrite $path {lreplace $lines 6 6 " 5.0 five 2.0e-05"}
    measure::tile_units $path
} -returnCodes error -match glob -result {*line 7 does not parse}

test input-1.4 {a code missing from the sweep} -body {
    set path [sweep short 0 [lrange [units] 0 14]]
    measure::tile_units $path
} -returnCodes error -match glob -result {*16 codes, not 17}

test input-1.5 {sweep out of order} -body {
    set path [sweep swapped 0 [units]]
    rewrite $path {lreplace $lines 3 4 [lindex $lines 4] [lindex $lines 3]}
    measure::tile_units $path
} -returnCodes error -match glob -result {*v-sweep runs backwards at 2*}

test input-1.6 {code column not the sweep's} -body {
    set path [sweep shifted 0 [units]]
    rewrite $path {lreplace $lines 3 3 " 2.0 3.0 8.0e-06"}
    measure::tile_units $path
} -returnCodes error -match glob -result {*row 2 holds code 3*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test command-1.1 {figures printed as name = number} -body {
    lassign [run [sweep printed 1e-6 [units 3 4.02e-6 11 3.98e-6]]] status output
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "not name = number: $line"
        }
        lappend figures $name $value
    }
    list $status [near {unit_ua 4.0 spread_pct 1.0} $figures]
} -result {0 1}

test command-1.2 {a failing input exits 1 and says why} -body {
    run [file join $folder absent.txt]
} -result {1 {measure: no waveform file */absent.txt}} -match glob

set failed $::tcltest::numTests(Failed)
file delete -force $folder
cleanupTests
exit [expr {$failed > 0}]
