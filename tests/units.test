# ------------------------------------------------------------------------------
# units.test -- known answers for the unit-current measurement
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools measure.tcl]
set tclsh  [info nameofexecutable]
source $script
source [file join $here cases unit_lists.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary units-test-[pid]]
unit_lists::write_all $folder

proc case_path {name} {
    return [file join $::folder $name.data]
}

proc match_figures {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach {name value} $expected {actual_name actual_value} $actual {
        if {$name ne $actual_name
                || abs($actual_value - $value) > 1e-6 * max(1.0, abs($value))} {
            return 0
        }
    }
    return 1
}
customMatch figures match_figures

# ------------------------------------------------------------------------------
# Known unit currents
# ------------------------------------------------------------------------------
# Units of 4 uA, with one unit 0.4 uA high and one 0.6 uA low; the endpoint
# LSB is 1019.8 uA / 255.

test units-1.1 {low unit after the high one} -body {
    measure::units [case_path units_a]
} -match figures -result {
    unit_ua    3.9992156862745047
    sigma_pct  1.1312132202260903
    worst_pct  -14.983330064718476
    worst_unit 200
    dnl_lsb    0.14983330064718475
    inl_lsb    0.13924298882113817
}

test units-1.2 {low unit before the high one} -body {
    measure::units [case_path units_b]
} -match figures -result {
    unit_ua    3.9992156862745047
    sigma_pct  1.1312132202260956
    worst_pct  -14.983330064718476
    worst_unit 10
    dnl_lsb    0.14983330064718475
    inl_lsb    0.14787213179053182
}

# A linear gradient of 2% gives a parabolic INL of about 0.02 x 255 / 8.
test units-1.3 {gradient along the raster order} -body {
    measure::units [case_path units_gradient]
} -match figures -result {
    unit_ua    4.000039215686274
    sigma_pct  0.5826556615059578
    worst_pct  1.249007362672932
    worst_unit 254
    dnl_lsb    0.012490073626729322
    inl_lsb    0.6412486152096619
}

test units-1.4 {command line prints name = number} -body {
    exec $tclsh $script units [case_path units_a]
} -match glob -result "unit_ua = 3.99922\nsigma_pct = 1.13121\n*inl_lsb = 0.139243"

# ------------------------------------------------------------------------------
# Broken lists
# ------------------------------------------------------------------------------

test units-2.1 {missing file} -body {
    measure::units [case_path absent]
} -returnCodes error -match glob -result {no waveform file*}

test units-2.2 {missing current column} -body {
    measure::units [case_path units_missing]
} -returnCodes error -match glob -result {*missing column current}

test units-2.3 {garbled line} -body {
    measure::units [case_path units_garbled]
} -returnCodes error -match glob -result {*line 102 does not parse}

test units-2.4 {list one cell short} -body {
    measure::units [case_path units_short]
} -returnCodes error -match glob -result {*254 cells, not 255}

test units-2.5 {unit sourcing current into the output} -body {
    measure::units [case_path units_inverted]
} -returnCodes error -match glob -result {*cell 37 carries no current into the output}

test units-2.6 {command line fails on a broken list} -body {
    catch {exec $tclsh $script units [case_path units_garbled]} message
    string match "measure: *" $message
} -result 1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $folder
exit [expr {$failed > 0}]
