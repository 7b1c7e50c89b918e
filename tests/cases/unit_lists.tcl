# ------------------------------------------------------------------------------
# unit_lists.tcl -- unit-current lists with known answers
# ------------------------------------------------------------------------------

namespace eval unit_lists {
    variable unit 4e-6
}

# Every unit is 4 uA but those listed in changes, which add their offset.
proc unit_lists::units {changes} {
    variable unit
    set units {}
    for {set n 0} {$n < 255} {incr n} {
        set current $unit
        if {[dict exists $changes $n]} {
            set current [expr {$current + [dict get $changes $n]}]
        }
        lappend units $current
    }
    return $units
}

proc unit_lists::write {path units {options {}}} {
    set channel [open $path w]
    puts $channel [expr {[dict exists $options drop] ? " cell" : " cell current"}]
    set cell 0
    foreach current $units {
        set line [format " %.10e" $cell]
        if {![dict exists $options drop]} {
            append line [format " %.10e" $current]
        }
        if {[dict exists $options garble] && $cell == 100} {
            set line " 1.00000e+02 4.0e-06x"
        }
        puts $channel $line
        incr cell
    }
    close $channel
}

proc unit_lists::write_all {folder} {
    file mkdir $folder

    # one high and one low unit, in both orders
    write [file join $folder units_a.data] [units {10 0.4e-6 200 -0.6e-6}]
    write [file join $folder units_b.data] [units {10 -0.6e-6 200 0.4e-6}]

    # a gradient of 2% along the raster order, last unit 10 nA higher still
    set changes {}
    for {set n 0} {$n < 255} {incr n} {
        dict set changes $n [expr {4e-6 * 0.02 * ($n - 127) / 254.0}]
    }
    dict set changes 254 [expr {[dict get $changes 254] + 10e-9}]
    write [file join $folder units_gradient.data] [units $changes]

    # broken lists
    set plain [units {}]
    write [file join $folder units_missing.data] $plain {drop 1}
    write [file join $folder units_garbled.data] $plain {garble 1}
    write [file join $folder units_short.data] [lrange $plain 0 end-1]
    write [file join $folder units_inverted.data] [units {37 -8e-6}]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh unit_lists.tcl FOLDER"
        exit 1
    }
    unit_lists::write_all [lindex $::argv 0]
}
