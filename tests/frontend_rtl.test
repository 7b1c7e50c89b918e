# ------------------------------------------------------------------------------
# frontend_rtl.test -- the RTL comparison on a known table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here frontend_rtl.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary frontend-rtl-test-[pid]]
file mkdir $folder

proc write_case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A table as the frontend bench writes it, true one-hot records but for code
# 34 with two columns, code 200 on row 11 and code 5 with no column.
set table "0 0 0\n17 1 1\n255 15 15\n34 2,3 2\n100 4 6\n200 8 11\n5 - 0\n"

test compare-1.1 {three wrong records of seven} -body {
    frontend_rtl::compare [write_case table $table] [file join $folder run1]
} -result {records 7 matched 4 codes 7}

test compare-1.2 {every code of the raster order} -body {
    set text ""
    for {set code 0} {$code < 256} {incr code} {
        append text "$code [expr {$code % 16}] [expr {$code / 16}]\n"
    }
    frontend_rtl::compare [write_case all $text] [file join $folder run2]
} -result {records 256 matched 256 codes 256}

test compare-1.3 {one column off by one, one record right} -body {
    frontend_rtl::compare [write_case swapped "18 1 1\n35 3 2\n"] [file join $folder run3]
} -result {records 2 matched 1 codes 2}

test compare-1.4 {garbled line} -body {
    frontend_rtl::compare [write_case garbled "0 0 0\n17 1 x\n"] [file join $folder run4]
} -returnCodes error -match glob -result {*line 2 does not parse}

test compare-1.5 {missing table} -body {
    frontend_rtl::compare [file join $folder absent] [file join $folder run5]
} -returnCodes error -match glob -result {no table *}

file delete -force $folder
cleanupTests
