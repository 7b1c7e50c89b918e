# ------------------------------------------------------------------------------
# waveforms.tcl -- synthetic bench waveforms for the measure tests
# ------------------------------------------------------------------------------

# Times in ps, currents in A. The fillers are uneven on purpose, as the
# simulator's own time steps are.
namespace eval waveforms {
    variable period   50000
    variable first    20000
    variable edge     100
    variable settling 500
    variable unit     3.9e-6
    variable zero     0.2e-6
    variable logic    1.62
    variable fillers  {300 700 3000 6000 12000 20000 31000 38000 44000 47500 49000 49500 49800}
}

# ------------------------------------------------------------------------------
# Piecewise-linear columns
# ------------------------------------------------------------------------------
# Times are whole picoseconds so that breakpoints of different columns meet
# exactly; every column is a list of {time value} pairs, held flat beyond its
# ends.

proc waveforms::edge_time {index} {
    variable period
    variable first
    return [expr {$first + $index * $period}]
}

proc waveforms::at {index offset_ns} {
    return [expr {[edge_time $index] + round($offset_ns * 1000)}]
}

proc waveforms::sample {points grid} {
    set values {}
    set next 0
    set last [expr {[llength $points] - 1}]
    lassign [lindex $points 0] t0 v0
    foreach t $grid {
        while {$next <= $last && [lindex $points $next 0] < $t} {
            lassign [lindex $points $next] t0 v0
            incr next
        }
        if {$next > $last || $next == 0} {
            lappend values [expr {double($v0)}]
            continue
        }
        lassign [lindex $points $next] t1 v1
        if {$t == $t1 || $t1 == $t0} {
            lappend values [expr {double($v1)}]
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * double($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

proc waveforms::steps {levels at_period {width ""}} {
    variable edge
    if {$width eq ""} {
        set width $edge
    }
    set points [list [list 0 [lindex $levels 0]]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set t [{*}$at_period $k]
        lappend points [list [expr {$t - $width}] [lindex $levels $k-1]]
        lappend points [list [expr {$t + $width}] [lindex $levels $k]]
    }
    return $points
}

# ------------------------------------------------------------------------------
# Bench columns
# ------------------------------------------------------------------------------

proc waveforms::clock_column {count} {
    variable period
    variable edge
    variable logic
    set points {{0 0.0}}
    for {set k 0} {$k < $count} {incr k} {
        set t [edge_time $k]
        lappend points [list [expr {$t - $edge}] 0.0] [list [expr {$t + $edge}] $logic]
        set t [expr {$t + $period / 2}]
        lappend points [list [expr {$t - $edge}] $logic] [list [expr {$t + $edge}] 0.0]
    }
    return $points
}

proc waveforms::data_change {k} {
    variable period
    return [expr {[edge_time $k] - $period / 2}]
}

proc waveforms::reset_column {reset} {
    variable edge
    variable logic
    if {$reset == 0} {
        return [list [list 0 $logic]]
    }
    set release [data_change $reset]
    return [list {0 0.0} [list [expr {$release - $edge}] 0.0] [list [expr {$release + $edge}] $logic]]
}

proc waveforms::output_change {k} {
    return [at $k 1.5]
}

# As in the frontend, the lines follow the latch while the clock is low, so
# the next code reaches them 2 ns after the falling edge before its period.
proc waveforms::decoder_change {k} {
    return [expr {[data_change $k] + 2000}]
}

proc waveforms::current {setup} {
    variable unit
    variable zero
    variable settling
    set lsb [expr {[dict get $setup lsb] * $unit}]

    # levels by period
    set levels {}
    set k 0
    foreach code [dict get $setup codes] {
        if {$k < [dict get $setup reset]} {
            set code 0
        }
        set offset 0.0
        if {[dict exists $setup offsets $k]} {
            set offset [dict get $setup offsets $k]
        }
        lappend levels [expr {$zero + ($code + $offset) * $lsb}]
        incr k
    }
    set base [steps $levels output_change $settling]

    # bumps on top, in LSB
    set bump {}
    foreach point [dict get $setup bumps] {
        lassign $point index offset_ns delta
        lappend bump [list [at $index $offset_ns] [expr {$delta * $lsb}]]
    }
    return [list $base $bump]
}

proc waveforms::decoder_lines {setup} {
    variable logic
    set codes [dict get $setup codes]
    set lines [dict create]
    for {set i 0} {$i < 16} {incr i} {
        foreach kind {col row} {
            set levels {}
            for {set k 0} {$k < [llength $codes]} {incr k} {
                set code [lindex $codes $k]
                set active [dict create col [expr {$code % 16}] row [expr {$code / 16}]]
                if {[dict exists $setup faults $k]} {
                    set active [dict get $setup faults $k]
                }
                set high [expr {$k >= [dict get $setup reset] && $i in [dict get $active $kind]}]
                lappend levels [expr {$high ? $logic : 0.0}]
            }
            dict set lines $kind$i [steps $levels decoder_change]
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

proc waveforms::write {path setup} {
    variable period
    variable logic
    variable fillers

    set setup [dict merge {
        reset 2 tail 0.95 lsb 1.0 offsets {} bumps {} columns {}
        onehot 0 faults {} drop {} garble 0
    } $setup]
    set codes [dict get $setup codes]
    set count [llength $codes]
    set stop  [expr {[edge_time [expr {$count - 1}]] + round([dict get $setup tail] * $period)}]

    # logic columns
    set columns [dict create]
    dict set columns clk [clock_column $count]
    dict set columns rst_n [reset_column [dict get $setup reset]]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set levels [lmap code $codes {expr {($code >> $bit) & 1 ? $logic : 0.0}}]
        dict set columns d$bit [steps $levels data_change]
    }

    # analog and extra columns
    lassign [current $setup] base bump
    dict for {name points} [dict get $setup columns] {
        dict set columns $name [lmap point $points {
            lassign $point index offset_ns value
            list [at $index $offset_ns] $value
        }]
    }
    if {[dict get $setup onehot]} {
        set columns [dict merge $columns [decoder_lines $setup]]
    }

    # time grid
    set grid [list 0 $stop]
    for {set k 0} {$k < $count} {incr k} {
        foreach filler $fillers {
            lappend grid [expr {[edge_time $k] + $filler}]
        }
    }
    foreach points [concat [dict values $columns] [list $base $bump]] {
        foreach point $points {
            lappend grid [lindex $point 0]
        }
    }
    set grid [lmap t [lsort -integer -unique $grid] {
        if {$t < 0 || $t > $stop} continue
        set t
    }]

    # rows
    set names [list time iout {*}[lsort -decreasing [dict keys $columns]]]
    foreach name [dict get $setup drop] {
        set names [lsearch -all -inline -not -exact $names $name]
    }
    set samples [list [lmap t $grid {expr {$t * 1e-12}}]]
    foreach name [lrange $names 1 end] {
        if {$name eq "iout"} {
            set values [sample $base $grid]
            if {[llength $bump] > 0} {
                set values [lmap value $values extra [sample $bump $grid] {
                    expr {$value + $extra}
                }]
            }
        } else {
            set values [sample [dict get $columns $name] $grid]
        }
        lappend samples $values
    }
    set rows {}
    for {set i 0} {$i < [llength $grid]} {incr i} {
        lappend rows [join [lmap values $samples {format %.12e [lindex $values $i]}] "  "]
    }
    if {[dict get $setup garble]} {
        set middle [expr {[llength $rows] / 2}]
        lset rows $middle [regsub {e([-+])} [lindex $rows $middle] {x\1}]
    }

    set channel [open $path w]
    puts $channel " [join $names "  "]"
    foreach row $rows {
        puts $channel " $row"
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Codes are per clock period and the first two periods are in reset unless a
# case says otherwise. Offsets shift a period's settled level and bumps add
# {period ns LSB} breakpoints on top of iout; both are in LSB.

namespace eval waveforms {
    variable cases [dict create]

    # function
    dict set cases function_a {
        codes   {0 0 0 255 17 100 200 0 255}
        offsets {0 5.0 4 0.8 6 -1.3}
    }
    dict set cases function_b {
        codes   {0 0 0 255 17 100 200 0 255}
        offsets {4 -1.3 6 0.8}
    }
    dict set cases function_long_tail {
        codes   {0 0 0 255 17 100 200 0 255 255}
        offsets {4 0.8 6 -1.3 9 3.0}
        tail    0.92
    }
    dict set cases function_short_tail {
        codes   {0 0 0 255 17 100 200 0 255 255}
        offsets {4 0.8 6 -1.3 9 3.0}
        tail    0.88
    }
    dict set cases function_flat {
        codes {0 0 0 255 17 0 255}
        lsb   0.0
    }
    dict set cases function_inverted {
        codes {0 0 0 255 17 0 255}
        lsb   -1.0
    }

    # settle
    dict set cases settle_a {
        codes {0 0 0 0 255 255 255 0 0 0 128}
        bumps {
            {4 10 0} {4 12 1.5} {4 16 0}
            {7 20 0} {7 21 -2.0} {7 25 0}
            {9 49.55 0} {9 49.7 3.0} {9 49.85 0}
        }
    }
    dict set cases settle_b {
        codes {0 0 0 0 255 255 255 0 0 0 128}
        bumps {{5 0 0} {5 0.5 0.8} {5 1.5 0}}
    }
    dict set cases settle_c {
        codes {0 0 0 0 255 255 255 0 0 0 128}
        bumps {{4 1.0 0} {4 2.0 -127.5} {4 4.0 0}}
    }
    dict set cases settle_no_fall {
        codes {0 0 0 0 255 255 255 128}
    }

    # glitch
    # The latch opens at the falling edge 25 ns into the period before each
    # carry; the old codes 127 and 63 are held two periods, as in the bench.
    dict set cases glitch_a {
        codes {0 0 127 127 128 127 63 63 64 63}
        bumps {
            {3 20 0} {3 21 4.0} {3 23 0}
            {3 35 0} {3 36 -1.5} {3 38 0}
            {5 10 0} {5 11 1.6} {5 13 0}
            {7 30 0} {7 30.5 -0.7} {8 1 -0.7} {8 1.5 0}
            {8 49.6 0} {8 49.7 -2.0} {8 49.8 0}
        }
    }
    dict set cases glitch_b {
        codes {0 0 127 127 128 127 63 63 64 63}
        bumps {
            {4 3 0} {4 4 0.35} {4 6 0}
            {5 5 0} {5 6 2.2} {5 8 0}
            {8 5 0} {8 6 -1.9} {8 8 0}
            {9 10 0} {9 11 -0.45} {9 13 0}
        }
    }
    dict set cases glitch_overlap {
        codes {0 0 127 127 128 127 63 63 64 63}
        bumps {{4 30 0} {4 31 1.2} {4 33 0}}
    }
    dict set cases glitch_quiet {
        codes {0 0 127 127 128 127 63 63 64 63}
        bumps {{4 30 0} {4 31 -0.5} {4 33 0}}
    }
    dict set cases glitch_no_fall {
        codes {0 0 127 127 128 128 63 63 64 63}
    }
    dict set cases glitch_no_63 {
        codes {0 0 127 127 128 127 62 62 64 63}
    }
    dict set cases glitch_no_clock {
        codes {0 0 127 127 128 127 63 63 64 63}
        drop  clk
    }

    # ramp
    set ramp_codes [list 0 0]
    for {set code 0} {$code <= 40} {incr code} {
        lappend ramp_codes $code
    }
    lappend ramp_codes 0 2
    dict set cases ramp_a [list codes $ramp_codes offsets {12 -0.6 32 -0.2}]
    dict set cases ramp_b [list codes $ramp_codes offsets {12 -0.2 32 -0.6}]
    dict set cases ramp_negative [list codes $ramp_codes offsets {22 -1.5}]
    dict set cases ramp_none {
        codes {0 0 0 2 4 6}
    }

    # digital supply rejection
    dict set cases dsr_a {
        codes   {0 0 128 128 128 128 128 128 128 128}
        offsets {4 0.3 5 -0.1 6 0.05 7 0.2 8 -0.15}
    }
    dict set cases dsr_b {
        codes   {0 0 128 128 128 128 128 128 128 128}
        offsets {4 0.3 5 -0.1 6 -0.15 7 0.05 8 0.2}
    }
    dict set cases dsr_ends_at_zero {
        codes {0 0 128 128 128 0 0 0}
    }

    # feedthrough
    dict set cases feedthrough_a {
        codes   {0 0 128 128 128 128 128 128}
        offsets {5 0.3}
        bumps {
            {3 0.2 0} {3 0.5 5.0} {3 1 0}
            {4 0.2 0} {4 0.5 0.4} {4 1 0}
            {5 20 0} {5 20.5 0.55} {5 21 0}
            {6 25 0} {6 25.5 -0.7} {6 26 0}
        }
    }
    dict set cases feedthrough_b {
        codes {0 0 128 128 128 128 128 128}
        bumps {
            {4 0.2 0} {4 0.5 -0.7} {4 1 0}
            {6 25 0} {6 25.5 0.4} {6 26 0}
        }
    }
    dict set cases feedthrough_short {
        codes {0 0 128 128}
    }

    # analog supply
    dict set cases supply_a {
        codes   {0 0 0 255 255 128 0 255 255}
        offsets {3 2.0 6 1.0 7 3.0 8 -0.4}
        columns {avdd {{0 0 1.62} {5 10 1.62} {5 20 1.98}}}
    }
    dict set cases supply_narrow {
        codes   {0 0 0 255 255 128 0 255 255}
        columns {avdd {{0 0 1.75} {5 10 1.75} {5 20 1.9}}}
    }

    # power
    dict set cases power_a {
        codes   {0 0 0 17 34 51 68 85}
        columns {
            avdd   {{0 0 1.8}}
            dvdd   {{0 0 1.75}}
            i_avdd {
                {0 0 0.02} {1 49.5 0.02} {1 49.6 0.001}
                {3 10 0.001} {3 11 0.011} {3 14 0.001}
                {7 0.5 0.001} {7 1 0.02}
            }
            i_dvdd {
                {0 0 0.0005}
                {5 20 0.0005} {5 20.1 0.0025} {5 30 0.0025} {5 30.1 0.0005}
            }
        }
    }

    # decoder lines
    dict set cases onehot_a {
        codes  {0 0 0 17 17 255 34 100 200 100 5}
        onehot 1
        faults {6 {col {2 3} row 2} 8 {col 8 row 11} 10 {col {} row 0}}
    }
}

# ------------------------------------------------------------------------------
# Broken variants
# ------------------------------------------------------------------------------

# Each listed case is written again without the named column, and again with
# one garbled line.
namespace eval waveforms {
    variable broken {
        function_a    iout
        settle_a      d7
        glitch_a      d0
        ramp_a        rst_n
        dsr_a         iout
        supply_a      avdd
        power_a       i_dvdd
        onehot_a      row7
        feedthrough_a clk
    }
}

proc waveforms::write_all {folder} {
    variable cases
    variable broken
    file mkdir $folder
    dict for {name setup} $cases {
        write [file join $folder $name.data] $setup
    }
    dict for {name column} $broken {
        set setup [dict get $cases $name]
        write [file join $folder ${name}_missing.data] [dict merge $setup [list drop $column]]
        write [file join $folder ${name}_garbled.data] [dict merge $setup {garble 1}]
    }

    # the frontend bench writes no output current
    write [file join $folder onehot_a_no_output.data] \
        [dict merge [dict get $cases onehot_a] {drop iout}]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh waveforms.tcl FOLDER"
        exit 1
    }
    waveforms::write_all [lindex $::argv 0]
}
