# ------------------------------------------------------------------------------
# model_bench.test -- the model bench's reading of its runs
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools model.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary model-bench-test-[pid]]
file mkdir $folder

proc write_case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

set measures "strobe              =  3.6e-09 targ=  1.286e-07 trig=  1.25e-07
held_total 0.00102364
release             =  1.5e-09 targ=  1.515e-07 trig=  1.5e-07
"

test printed-1.1 {a measure with its trigger and target, and an echo} -body {
    model::printed $measures {strobe held_total release}
} -result {strobe 3.6e-9 held_total 0.00102364 release 1.5e-9}

test printed-1.2 {a name printed twice fails} -body {
    model::printed "$measures\nstrobe = 4e-09\n" {strobe}
} -returnCodes error -result {the run printed 2 numbers for strobe, not one}

test printed-1.3 {a failed measure fails} -body {
    model::printed "string              =  failed\n" {string}
} -returnCodes error -result {the run printed 0 numbers for string, not one}

test printed-1.4 {a longer name does not stand in} -body {
    model::printed "strobe_late = 1e-09\n" {strobe}
} -returnCodes error -result {the run printed 0 numbers for strobe, not one}

# ------------------------------------------------------------------------------
# Loaded codes
# ------------------------------------------------------------------------------

test loaded-1.1 {codes in the printed order} -body {
    model::loaded_codes "loaded 255 1.544\nloaded 0 1.8\nloaded 16 1.784\n" {0 255 16}
} -result {255 1.544 0 1.8 16 1.784}

test loaded-1.2 {a code printed twice fails} -body {
    model::loaded_codes "loaded 0 1.8\nloaded 0 1.8\nloaded 255 1.544\n" {0 255}
} -returnCodes error -result {the static run printed code 0 twice}

test loaded-1.3 {a missing code fails} -body {
    model::loaded_codes "loaded 0 1.8\n" {0 255}
} -returnCodes error -result {the static run printed no output at code 255}

test loaded-1.4 {an extra code fails} -body {
    model::loaded_codes "loaded 0 1.8\nloaded 7 1.79\nloaded 255 1.544\n" {0 255}
} -returnCodes error -result {the static run printed 3 codes, not 2}

# ------------------------------------------------------------------------------
# Cascodes of the simulated tile
# ------------------------------------------------------------------------------

# a flat tile whose cascode of cell xrR.xuC is device X(100 + 4 R + C)
proc flat_tile {{skip ""}} {
    set text "* cells\n.subckt tile IOUT VBC VSS\n"
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            if {"$row$column" eq $skip} continue
            append text "X[expr {100 + 4 * $row + $column}] IOUT VBC xr${row}_xu${column}_casc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
        }
    }
    append text "X99 xr0_xu0_casc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3\n.ends tile\n"
    return $text
}

test cascodes-1.1 {extracted tile: first and last cells} -body {
    set probes [model::cascodes [write_case flat.spice [flat_tile]]]
    list [llength $probes] [lindex $probes 0] [lindex $probes 17] [lindex $probes 254]
} -result {255 {@m.xarray.xt00.x100.msky130_fd_pr__nfet_01v8[id]} {@m.xarray.xt00.x105.msky130_fd_pr__nfet_01v8[id]} {@m.xarray.xt33.x114.msky130_fd_pr__nfet_01v8[id]}}

test cascodes-1.2 {extracted tile with a cascode missing} -body {
    model::cascodes [write_case short.spice [flat_tile 21]]
} -returnCodes error -result {the extracted tile shows 15 cascodes, not 16}

test cascodes-1.3 {schematic tile} -body {
    set text ".subckt unit_cell A B\n.ends\n.subckt tile IOUT VBC VSS\nXR0 a b row\n.ends tile\n"
    lindex [model::cascodes [write_case nested.spice $text]] 21
} -result {@m.xarray.xt01.xr1.xu1.xmcas.msky130_fd_pr__nfet_01v8[id]}

test cascodes-1.4 {no tile} -body {
    model::cascodes [write_case none.spice ".subckt bias A B\n.ends\n"]
} -returnCodes error -match glob -result {*holds no tile}

# ------------------------------------------------------------------------------
# Static control
# ------------------------------------------------------------------------------

test control-1.1 {units, held total and the sources' gain at the first point, then the loaded codes} -body {
    set lines [split [model::control {@m.a[id] @m.b[id]} {@m.c @m.d} {0 255}] \n]
    list [lsearch -exact $lines op] \
         [lsearch -exact $lines "let current\[1\] = @m.b\[id\]"] \
         [lsearch -exact $lines "let source_gm = source_gm + @m.d\[gm\]"] \
         [lsearch -exact $lines "let source_id = source_id + @m.d\[id\]"] \
         [lsearch -exact $lines "let unit_gm = source_gm / source_id"] \
         [lsearch -exact $lines "alter rhold 1e12"] \
         [lsearch -exact $lines "foreach code 0 255"] \
         [lsearch -exact $lines {  alter vcode dc = $code}]
} -result {1 5 10 11 18 21 22 23}

# ------------------------------------------------------------------------------
# Bias operating point from the step
# ------------------------------------------------------------------------------

set solution "Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
clk                                          0
iref                                   0.81847
xdac.xbias.xinput1.xs1.cascode        0.409861
xdac.xarray.xt00.xr0_xu0_casc          1.2e-05
xdac.vbn                              0.818753
xdac.vbc                                1.2429
xdac.xbias.low_drain                   0.57637
xdac.xbias.vbpl                    9.46542e-01
vdvdd#branch                       -0.00107462
xdac.xbias.after_branch                    0.1
"

test nodesets-1.1 {the bias's top-level nodes, IREF, VBN and VBC, renamed, four to a line} -body {
    model::bias_nodesets $solution
} -result {.nodeset
+ v(iref)=0.81847 v(vbn)=0.818753 v(vbc)=1.2429 v(xbias.low_drain)=0.57637
+ v(xbias.vbpl)=0.946542
}

test nodesets-1.2 {no initial solution fails} -body {
    model::bias_nodesets "No. of Data Rows : 789\n"
} -returnCodes error -result {the step printed no initial solution}

test nodesets-1.3 {a solution without VBC fails} -body {
    model::bias_nodesets [string map {xdac.vbc xdac.vbx} $solution]
} -returnCodes error -result {the step's initial solution holds no vbc}

test sources-1.1 {extracted tile: the source on VBN of the first and last cells} -body {
    set text "* cells\n.subckt tile IOUT VBN VBC VSS\n"
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            append text "X[expr {200 + 4 * $row + $column}] xr${row}_xu${column}_source VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3\n"
            append text "X[expr {300 + 4 * $row + $column}] xr${row}_xu${column}_source VBC xr${row}_xu${column}_casc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
        }
    }
    append text ".ends tile\n"
    set probes [model::sources [write_case sources.spice $text]]
    list [llength $probes] [lindex $probes 0] [lindex $probes 254]
} -result {255 @m.xarray.xt00.x200.msky130_fd_pr__nfet_01v8 @m.xarray.xt33.x214.msky130_fd_pr__nfet_01v8}

test sources-1.2 {schematic tile} -body {
    set text ".subckt unit_cell A B\n.ends\n.subckt tile IOUT VBC VSS\nXR0 a b row\n.ends tile\n"
    lindex [model::sources [write_case nested_sources.spice $text]] 21
} -result {@m.xarray.xt01.xr1.xu1.xmcs.msky130_fd_pr__nfet_01v8}

# ------------------------------------------------------------------------------
# VBN during the step
# ------------------------------------------------------------------------------

# seconds from the edge and volts: a fall to the strobe, then kick times
# exp(-(t - strobe) / tau), and a late bump that the fit must not reach
proc recovery_case {kick tau {step 0.5e-9} {bump 0.0}} {
    set strobe 1e-9
    set peak   1.5e-9
    set points {}
    for {set t 0.0} {$t < 45e-9} {set t [expr {$t + $step}]} {
        if {$t < $peak} {
            set value [expr {$kick * exp(-($peak - $strobe) / $tau) * $t / $peak}]
        } else {
            set value [expr {$kick * exp(-($t - $strobe) / $tau)}]
        }
        if {$t > 40e-9} {
            set value [expr {$value + $bump}]
        }
        lappend points [list $t $value]
    }
    return $points
}

proc relative {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * abs($expected)}
}

test recovery-1.1 {a fall: the time constant and the kick at the strobe} -body {
    set fit [model::bias_recovery [recovery_case -0.0125 6.5e-9 0.5e-9 -0.002] 1e-9]
    list [relative 6.5e-9 [dict get $fit tau]] [relative -0.0125 [dict get $fit amplitude]] \
         [relative [expr {-0.0125 * exp(-0.5 / 6.5)}] [dict get $fit extreme]]
} -result {1 1 1}

test recovery-1.2 {a rise keeps its sign} -body {
    set fit [model::bias_recovery [recovery_case 0.004 3.0e-9] 1e-9]
    list [relative 3.0e-9 [dict get $fit tau]] [relative 0.004 [dict get $fit amplitude]]
} -result {1 1}

test recovery-1.3 {too coarse a waveform fails} -body {
    model::bias_recovery {{0 0} {1.5e-9 -0.012} {20e-9 -0.0005} {45e-9 0}} 1e-9
} -returnCodes error -result {VBN's recovery gives 1 points from 30% to 3% of its departure, fewer than 3}

test recovery-1.4 {a departure that grows again fails} -body {
    model::bias_recovery {{0 0} {1e-9 -0.01} {2e-9 -0.002} {3e-9 -0.0025} {4e-9 -0.0029} {5e-9 -0.0002}} 1e-9
} -returnCodes error -result {VBN does not recover after its departure}

test recovery-1.5 {VBN that does not move fails} -body {
    model::bias_recovery {{0 0} {1e-9 0} {2e-9 0}} 1e-9
} -returnCodes error -result {VBN does not move during the step}

test extreme-1.1 {the largest departure wins over a larger one of the other sign only by size} -body {
    list [model::bias_extreme {{0 0.001} {1 -0.003} {2 0.002}}] \
         [model::bias_extreme {{0 -0.001} {1 0.003} {2 -0.002}}]
} -result {1 1}

# the settle case's codes with VBN read beside the output
source [file join $here cases waveforms.tcl]

test departures-1.1 {VBN against its final level from each step's edge} -body {
    set path [file join $folder bias.txt]
    waveforms::write $path {
        codes   {0 0 0 255 0 0}
        columns {vbn {
            {0 0 0.800} {3 0.1 0.800} {3 1.5 0.788} {3 20 0.7995} {3 49 0.801}
            {4 0.1 0.801} {4 1.0 0.804} {4 10 0.8005} {5 0 0.800}
        }}
    }
    set departures [model::bias_departures $path]
    set on  [dict get $departures on]
    set off [dict get $departures off]
    set at_on  [lindex $on [model::bias_extreme $on]]
    set at_off [lindex $off [model::bias_extreme $off]]
    list [format %.4g [lindex $at_on 0]] [format %.4g [lindex $at_on 1]] \
         [format %.4g [lindex $at_off 0]] [format %.4g [lindex $at_off 1]]
} -result {1.5e-09 -0.013 1e-09 0.004}

# ------------------------------------------------------------------------------
# Switching instants
# ------------------------------------------------------------------------------

test starts-1.1 {first crossing of 10% of each step, the rise slowed by a dip} -body {
    set path [file join $folder starts.txt]
    waveforms::write $path {
        codes {0 0 0 0 255 255 255 0 0 0 128}
        bumps {{4 1.0 0} {4 1.5 -20.0} {4 2.0 0}}
    }
    dict map {name value} [model::step_starts $path 0.1] {format %.4g $value}
} -result {up 1.119 down 1.1}

test switching-1.1 {cells turn off before the strobe's midpoint: the strobe moves earlier} -body {
    model::switching 3.0 {up 8.0 down 2.5} {up 4.0 down 3.8}
} -result {strobe_ns 1.7000000000000002 on_delay_ns 5.3 off_delay_ns 0.0 on_ns 7.0 off_ns 1.7000000000000002}

test switching-1.2 {cells turn on first: the off cells wait} -body {
    model::switching 3.0 {up 4.5 down 6.0} {up 4.0 down 3.8}
} -result {strobe_ns 3.5 on_delay_ns 0.0 off_delay_ns 1.7000000000000002 on_ns 3.5 off_ns 5.2}

test switching-1.3 {the strobe cannot open before the edge} -body {
    model::switching 3.0 {up 1.0 down 1.0} {up 4.0 down 3.8}
} -result {strobe_ns 0.0 on_delay_ns 0.0 off_delay_ns 0.20000000000000018 on_ns 0.0 off_ns 0.20000000000000018}

# ------------------------------------------------------------------------------
# Step errors
# ------------------------------------------------------------------------------

set transistor {up_ns 35.0 down_ns 11.0 delay_up_ns 3.0 delay_down_ns 2.5}

test errors-1.1 {settling worse rising, delay worse falling} -body {
    model::step_errors $transistor {up_ns 33.0 down_ns 11.5 delay_up_ns 3.4 delay_down_ns 1.6}
} -result {step_delay_error_ns 0.8999999999999999 step_settle_error_ns 2.0}

test errors-1.2 {settling worse falling, delay worse rising} -body {
    model::step_errors $transistor {up_ns 35.5 down_ns 8.0 delay_up_ns 4.2 delay_down_ns 2.4}
} -result {step_delay_error_ns 1.2000000000000002 step_settle_error_ns 3.0}

test errors-1.3 {a missing figure fails} -body {
    model::step_errors $transistor {up_ns 35.5 down_ns 8.0 delay_up_ns 4.2}
} -returnCodes error -result {the step gives no delay_down_ns}

# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

test seconds-1.1 {a finished child's CPU time is counted} -body {
    set before [model::child_seconds]
    exec [info nameofexecutable] << {for {set i 0} {$i < 2000000} {incr i} {}}
    expr {[model::child_seconds] - $before > 0.02}
} -result 1

file delete -force $folder
cleanupTests
