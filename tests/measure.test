# ------------------------------------------------------------------------------
# measure.test -- known answers for the waveform measurements
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools measure.tcl]
set tclsh  [info nameofexecutable]
source $script

# ------------------------------------------------------------------------------
# Generated cases and helpers
# ------------------------------------------------------------------------------

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary measure-test-[pid]]
exec $tclsh [file join $here cases waveforms.tcl] $folder

proc case_path {name} {
    return [file join $::folder $name.data]
}

proc figures {figure name args} {
    return [measure::figure $figure [case_path $name] {*}$args]
}

proc run {args} {
    set output [file join $::folder stdout.txt]
    set errors [file join $::folder stderr.txt]
    set status 0
    if {[catch {exec $::tclsh $::script {*}$args > $output 2> $errors}]} {
        lassign $::errorCode kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set streams [list $status]
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend streams [read $channel]
        close $channel
    }
    return $streams
}

# A failing run must exit with 1, print nothing on stdout and say why on stderr.
proc refused {args} {
    lassign [run {*}$args] status output errors
    return [list $status $output [expr {[string match "measure: *" $errors]}]]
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
# function
# ------------------------------------------------------------------------------

test function-1.1 {worst error after a smaller one, reset periods skipped} -body {
    figures function function_a
} -match figures -result {error_lsb 1.3 lsb_ua 3.9 codes 7}

test function-1.2 {worst error before a smaller one} -body {
    figures function function_b
} -match figures -result {error_lsb 1.3 lsb_ua 3.9 codes 7}

test function-1.3 {last period kept past 0.9 periods moves the line} -body {
    figures function function_long_tail
} -match figures -result [list \
    error_lsb [expr {(200 * 258 / 255.0 - 198.7) * 255 / 258.0}] \
    lsb_ua    [expr {3.9 * 258 / 255.0}] \
    codes     8]

test function-1.4 {last period dropped short of 0.9 periods} -body {
    figures function function_short_tail
} -match figures -result {error_lsb 1.3 lsb_ua 3.9 codes 7}

test function-1.5 {zero LSB refused} -body {
    figures function function_flat
} -returnCodes error -match glob -result {*zero or negative*}

test function-1.6 {negative LSB refused} -body {
    figures function function_inverted
} -returnCodes error -match glob -result {*zero or negative*}

test function-1.7 {command line prints name = number} -body {
    run function [case_path function_a]
} -result [list 0 "error_lsb = 1.3\nlsb_ua = 3.9\ncodes = 7\n" ""]

# ------------------------------------------------------------------------------
# settle
# ------------------------------------------------------------------------------

test settle-1.1 {tails above and below the band, fall slower} -body {
    figures settle settle_a
} -match figures -result [list up_ns [expr {12 + 4 / 1.5}] down_ns 24.0 \
    delay_up_ns 1.5 delay_down_ns 1.5]

test settle-1.2 {exit at a later clock edge of the run, rise slower} -body {
    figures settle settle_b
} -match figures -result [list up_ns 50.875 down_ns [expr {1 + 254.5 / 255}] \
    delay_up_ns 1.5 delay_down_ns 1.5]

test settle-1.4 {rise held back to half the step at 2 ns, fall at 1.5 ns} -body {
    figures settle settle_c
} -match figures -result [list up_ns [expr {2 + 127 / 63.75}] \
    down_ns [expr {1 + 254.5 / 255}] delay_up_ns 2.0 delay_down_ns 1.5]

test settle-1.3 {fall from 255 to 0 absent} -body {
    figures settle settle_no_fall
} -returnCodes error -match glob -result {*code 0 directly follows a run of code 255*}

# ------------------------------------------------------------------------------
# glitch
# ------------------------------------------------------------------------------

# Case a: a bump before the opening edge is ignored, one with the clock low
# before the loading edge counts, and so does an offset held up to that edge.
test glitch-1.1 {127 to 128 worse than back, 64 to 63 worse than up} -body {
    figures glitch glitch_a
} -match figures -result {
    band_127_128_lsb 1.5 band_63_64_lsb 1.0
    band_127_128_rising_lsb 1.5 band_128_127_lsb 0.6
    band_63_64_rising_lsb 0.7 band_64_63_lsb 1.0
}

test glitch-1.2 {128 to 127 worse than up, 63 to 64 worse than back} -body {
    figures glitch glitch_b
} -match figures -result {
    band_127_128_lsb 1.2 band_63_64_lsb 0.9
    band_127_128_rising_lsb 0.35 band_128_127_lsb 1.2
    band_63_64_rising_lsb 0.9 band_64_63_lsb 0.45
}

# 128 is held one period, so the latch opens to 127 before its window closes.
test glitch-1.3 {clock low after loading 128 counts both ways} -body {
    figures glitch glitch_overlap
} -match figures -result {
    band_127_128_lsb 1.2 band_63_64_lsb 0.0
    band_127_128_rising_lsb 1.2 band_128_127_lsb 1.2
    band_63_64_rising_lsb 0.0 band_64_63_lsb 0.0
}

test glitch-1.4 {excursion inside the band} -body {
    figures glitch glitch_quiet
} -match figures -result {
    band_127_128_lsb 0.0 band_63_64_lsb 0.0
    band_127_128_rising_lsb 0.0 band_128_127_lsb 0.0
    band_63_64_rising_lsb 0.0 band_64_63_lsb 0.0
}

test glitch-1.5 {transition 63 to 64 absent} -body {
    figures glitch glitch_no_63
} -returnCodes error -match glob -result {*code 64 directly follows a run of code 63*}

test glitch-1.6 {transition 128 to 127 absent} -body {
    figures glitch glitch_no_fall
} -returnCodes error -match glob -result {*code 127 directly follows a run of code 128*}

test glitch-1.7 {no clock column} -body {
    figures glitch glitch_no_clock
} -returnCodes error -match glob -result {*missing column clk}

test glitch-1.8 {command line prints the locked names first} -body {
    lrange [run glitch [case_path glitch_b]] 0 1
} -result [list 0 "band_127_128_lsb = 1.2\nband_63_64_lsb = 0.9\nband_127_128_rising_lsb = 0.35\nband_128_127_lsb = 1.2\nband_63_64_rising_lsb = 0.9\nband_64_63_lsb = 0.45\n"]

# ------------------------------------------------------------------------------
# ramp
# ------------------------------------------------------------------------------

test ramp-1.1 {short step before a longer one} -body {
    figures ramp ramp_a
} -match figures -result {min_step_lsb 0.4 steps 40}

test ramp-1.2 {short step after a longer one} -body {
    figures ramp ramp_b
} -match figures -result {min_step_lsb 0.4 steps 40}

test ramp-1.3 {falling step keeps its sign} -body {
    figures ramp ramp_negative
} -match figures -result {min_step_lsb -0.5 steps 40}

test ramp-1.4 {no step of exactly one code} -body {
    figures ramp ramp_none
} -returnCodes error -match glob -result {*exactly 1*}

# ------------------------------------------------------------------------------
# dsr
# ------------------------------------------------------------------------------

test dsr-1.1 {maximum before minimum} -body {
    figures dsr dsr_a 4
} -match figures -result {ripple_lsb 0.35}

test dsr-1.2 {minimum before maximum} -body {
    figures dsr dsr_b 4
} -match figures -result {ripple_lsb 0.35}

test dsr-1.3 {count reaching back to an earlier maximum} -body {
    figures dsr dsr_a 6
} -match figures -result {ripple_lsb 0.45}

test dsr-1.4 {count short of the maximum} -body {
    figures dsr dsr_b 3
} -match figures -result {ripple_lsb 0.2}

test dsr-1.5 {count longer than the last run} -body {
    figures dsr dsr_a 9
} -returnCodes error -match glob -result {*fewer than 9 periods*}

test dsr-1.6 {last run at code 0} -body {
    figures dsr dsr_ends_at_zero 2
} -returnCodes error -match glob -result {*holds code 0*}

test dsr-1.7 {count that is not a whole number} -body {
    figures dsr dsr_a 2.5
} -returnCodes error -match glob -result {*integer*}

# ------------------------------------------------------------------------------
# supply
# ------------------------------------------------------------------------------

test supply-1.1 {last full-scale period of each group} -body {
    figures supply supply_a
} -match figures -result {fullscale_shift_lsb 0.4}

test supply-1.2 {avdd range under 0.2 V} -body {
    figures supply supply_narrow
} -returnCodes error -match glob -result {*spans less than*}

# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------

# 1.8 V at 1 mA and 1.75 V at 0.5 mA, plus 36 pJ and 35 pJ in five periods.
test power-1.1 {mean between clock edges over uneven steps} -body {
    figures power power_a
} -match figures -result [list total_mw [expr {1.8 + 0.875 + 71e-12 / 250e-9 * 1e3}] \
                              avdd_mw  [expr {1.8 + 36e-12 / 250e-9 * 1e3}] \
                              dvdd_mw  [expr {0.875 + 35e-12 / 250e-9 * 1e3}]]

# ------------------------------------------------------------------------------
# onehot
# ------------------------------------------------------------------------------

test onehot-1.1 {two columns, wrong row and no column} -body {
    figures onehot onehot_a
} -result {codes_checked 9 codes_onehot 6 codes_distinct 4}

# The case's codes after reset, with its three faulty periods: code 34 with
# columns 2 and 3, code 200 on row 11, and code 5 with no column.
test onehot-1.3 {table beside the waveform, one period a line} -body {
    figures onehot onehot_a
    set channel [open [file join $::folder onehot_table.txt] r]
    set text [string trim [read $channel]]
    close $channel
    set text
} -result "0 0 0\n17 1 1\n17 1 1\n255 15 15\n34 2,3 2\n100 4 6\n200 8 11\n100 4 6\n5 - 0"

test onehot-1.2 {frontend file without an output current} -body {
    figures onehot onehot_a_no_output
} -result {codes_checked 9 codes_onehot 6 codes_distinct 4}

# ------------------------------------------------------------------------------
# feedthrough
# ------------------------------------------------------------------------------

test feedthrough-1.1 {largest below, each period against its own sample} -body {
    figures feedthrough feedthrough_a
} -match figures -result {max_lsb 0.7}

test feedthrough-1.2 {largest first, above} -body {
    figures feedthrough feedthrough_b
} -match figures -result {max_lsb 0.7}

test feedthrough-1.3 {last run too short} -body {
    figures feedthrough feedthrough_short
} -returnCodes error -match glob -result {*fewer than 3 periods*}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

set broken {
    function    function_a    {}
    settle      settle_a      {}
    glitch      glitch_a      {}
    ramp        ramp_a        {}
    dsr         dsr_a         4
    supply      supply_a      {}
    power       power_a       {}
    onehot      onehot_a      {}
    feedthrough feedthrough_a {}
}
foreach {figure name argument} $broken {
    test $figure-2.1 {missing file} -body {
        refused $figure [case_path absent] {*}$argument
    } -result {1 {} 1}

    test $figure-2.2 {missing column} -body {
        refused $figure [case_path ${name}_missing] {*}$argument
    } -result {1 {} 1}

    test $figure-2.3 {garbled line} -body {
        refused $figure [case_path ${name}_garbled] {*}$argument
    } -result {1 {} 1}
}

test refused-1.1 {a single row} -body {
    refused function [file join $here cases one_row.data]
} -result {1 {} 1}

test refused-1.2 {unknown figure} -body {
    refused linearity [case_path function_a]
} -result {1 {} 1}

test refused-1.3 {dsr without its count} -body {
    refused dsr [case_path dsr_a]
} -result {1 {} 1}

test refused-1.4 {message names the missing column} -body {
    lindex [run power [case_path power_a_missing]] 2
} -result "measure: [case_path power_a_missing]: missing column i_dvdd\n"

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $folder
exit [expr {$failed > 0}]
