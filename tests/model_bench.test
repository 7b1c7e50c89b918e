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

file delete -force $folder
cleanupTests
