# ------------------------------------------------------------------------------
# model.test -- parameter files and known answers of the real-number model
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cases model_params.tcl]
source [file join $root tools measure.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary model-test-[pid]]
file mkdir $folder

# ------------------------------------------------------------------------------
# Benches and files
# ------------------------------------------------------------------------------

foreach bench {model_transfer model_step model_sine} {
    exec iverilog -g2012 -I [file join $root tb] -o [file join $folder $bench.vvp] \
        [file join $root rtl frontend.sv] [file join $root model dac_model.sv] \
        [file join $root tb $bench.sv]
}

# Runs a bench; returns its exit status and its output.
proc simulate {bench args} {
    set status [catch {exec vvp -n [file join $::folder $bench.vvp] {*}$args 2>@1} output]
    return [list $status $output]
}

# Runs a bench that writes +out; returns the file's lines, or the output on failure.
proc record {bench params args} {
    set out [file join $::folder $bench.txt]
    file delete $out
    lassign [simulate $bench +params=$params +out=$out {*}$args] status output
    if {$status} {
        error $output
    }
    set channel [open $out]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc params {name units args} {
    set path [file join $::folder $name.params]
    model_params::write $path $units {*}$args
    return $path
}

set scattered [model_params::scattered 10001]

# Units with a known sum: 4 uA plus 10 nA times the cell's index modulo 7
set known {}
for {set cell 0} {$cell < 255} {incr cell} {
    lappend known [expr {4e-6 + 1e-8 * ($cell % 7)}]
}

proc static_vout {avdd ohm offset units code} {
    set current $offset
    foreach unit [lrange $units 0 [expr {$code - 1}]] {
        set current [expr {$current + $unit}]
    }
    return [expr {$avdd - $ohm * $current}]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach value $expected other $actual {
        if {abs($other - $value) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch near near

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

proc refused {path} {
    lassign [simulate model_transfer +params=$path +out=[file join $::folder refused.txt]] status output
    list $status [regexp -inline {FATAL: [^\n]*} $output]
}

test params-1.1 {missing parameter file} -body {
    refused [file join $folder absent.params]
} -match glob -result {1 {{FATAL: *cannot open parameter file */absent.params}}}

test params-1.2 {no parameter file given} -body {
    lassign [simulate model_transfer +out=[file join $folder refused.txt]] status output
    list $status [string match {*no parameter file*} $output]
} -result {1 1}

test params-1.3 {garbled value} -body {
    refused [params garbled $scattered {cell_on_ns 2.0x}]
} -match glob -result {1 {{FATAL: *garbled.params:*: cell_on_ns '2.0x' is not a number}}}

test params-1.4 {garbled unit current} -body {
    refused [params garbled_unit [lreplace $scattered 9 9 4.0e-6e]]
} -match glob -result {1 {{FATAL: *: unit 9 value '4.0e-6e' is not a number}}}

test params-1.5 {missing unit} -body {
    refused [params missing_unit $scattered {} {17}]
} -match glob -result {1 {{FATAL: *missing_unit.params: unit 17 missing}}}

test params-1.6 {missing key} -body {
    refused [params missing_key $scattered {string_ns {}}]
} -match glob -result {1 {{FATAL: *missing_key.params: string_ns missing}}}

test params-1.7 {repeated key} -setup {
    set path [params repeated $scattered]
    set channel [open $path a]
    puts $channel "load_pf      3.1"
    close $channel
} -body {
    refused $path
} -match glob -result {1 {{FATAL: *repeated.params:*: load_pf repeated}}}

test params-1.8 {unit index out of range} -setup {
    set path [params out_of_range $scattered]
    set channel [open $path a]
    puts $channel "unit 255     4.0e-06"
    close $channel
} -body {
    refused $path
} -match glob -result {1 {{FATAL: *out_of_range.params:*: unit index '255' is not in 0..254}}}

test params-1.9 {zero unit current} -body {
    refused [params zero_unit [lreplace $scattered 3 3 0]]
} -match glob -result {1 {{FATAL: *zero_unit.params: unit 3 must be positive}}}

test params-1.10 {negative time constant} -body {
    refused [params negative_tau $scattered {cell_off_ns -1.5}]
} -match glob -result {1 {{FATAL: *negative_tau.params: cell time constants must be positive}}}

test params-1.11 {unknown key} -body {
    refused [params unknown_key $scattered {gain 2}]
} -match glob -result {1 {{FATAL: *unknown_key.params:*: unknown key 'gain'}}}

test params-1.12 {missing bias key} -body {
    refused [params missing_tau $scattered {vbn_tau_ns {}}]
} -match glob -result {1 {{FATAL: *missing_tau.params: vbn_tau_ns missing}}}

test params-1.13 {garbled bias kick} -body {
    refused [params garbled_kick $scattered {vbn_on_v -0.01.2}]
} -match glob -result {1 {{FATAL: *garbled_kick.params:*: vbn_on_v '-0.01.2' is not a number}}}

test params-1.14 {zero bias time constant} -body {
    refused [params zero_tau $scattered {vbn_tau_ns 0}]
} -match glob -result {1 {{FATAL: *zero_tau.params: vbn_tau_ns must be positive}}}

test params-1.15 {negative unit gain} -body {
    refused [params negative_gain $scattered {unit_gm_per_v -7.0}]
} -match glob -result {1 {{FATAL: *negative_gain.params: unit_gm_per_v must not be negative}}}

test params-1.16 {runs clean on the logic bench's file} -body {
    set lines [record model_transfer [file join $here cases model.params]]
    list [llength $lines] [lindex $lines 0 0] [lindex $lines end 0]
} -result {256 0 255}

# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
# A corner other than the defaults, so that every static parameter shows.

set corner {avdd_v 1.62 load_ohm 240 offset_a 2.5e-09}

test transfer-1.1 {codes 0, 1, 128 and 255 against AVDD - R x (offset + units)} -body {
    set lines [record model_transfer [params known $known $corner]]
    lmap code {0 1 128 255} { lindex $lines $code 1 }
} -match near -result [lmap code {0 1 128 255} { static_vout 1.62 240 2.5e-09 $known $code }]

test transfer-1.2 {each code's step is its own unit} -body {
    set lines [record model_transfer [params known $known $corner]]
    lmap code {1 7 100 254} { expr {[lindex $lines $code-1 1] - [lindex $lines $code 1]} }
} -match near -result [lmap code {1 7 100 254} { expr {240 * [lindex $known $code-1]} }]

# ------------------------------------------------------------------------------
# Dynamics of one step
# ------------------------------------------------------------------------------
# The step bench reads the output from 25 ns before the loading edge, in time
# relative to it. With data 23 ns ahead the cells switch strobe_ns after the
# edge; with data 5 ns ahead, string_ns after the data.

set settings [dict merge $model_params::settings {strobe_ns 1.3 string_ns 9.0 cell_on_ns 2.5 cell_off_ns 1.2 load_pf 4.0}]
set settings [dict merge $settings {on_delay_ns 0 off_delay_ns 0}]
set step_params [params step $known [dict merge [dict remove $settings corner seed] {vbn_on_v 0 vbn_off_v 0}]]

# VBN falls on the rising step and rises on the falling one, by unequal
# amounts, so that a swapped kick or sign shows.
set bias {vbn_on_v -0.02 vbn_off_v 0.008 vbn_tau_ns 5.0 unit_gm_per_v 6.0}
set bias_params [params bias $known [dict merge [dict remove $settings corner seed] $bias]]

proc response {records times} {
    set picked {}
    foreach time $times {
        foreach line $records {
            if {abs([lindex $line 0] - $time) < 1e-6} {
                lappend picked {*}[lrange $line 1 2]
            }
        }
    }
    return $picked
}

# Current and voltage of a step from code a to b, its cells switching at start
proc expected {a b start tau times} {
    set avdd   1.8
    set ohm    250.0
    set pole   [expr {$ohm * 4.0 * 1e-3}]
    set before [expr {($avdd - [static_vout $avdd $ohm 1.2e-09 $::known $a]) / $ohm}]
    set after  [expr {($avdd - [static_vout $avdd $ohm 1.2e-09 $::known $b]) / $ohm}]
    set values {}
    foreach time $times {
        set x [expr {max(0.0, $time - $start)}]
        set current [expr {$after + ($before - $after) * exp(-$x / $tau)}]
        set shape [expr {($tau * exp(-$x / $tau) - $pole * exp(-$x / $pole)) / ($tau - $pole)}]
        lappend values $current [expr {$avdd - $ohm * ($after + ($before - $after) * $shape)}]
    }
    return $values
}

# response of the 1 ns pole to a unit current decaying with tau, x after it starts
proc pole_follow {tau x} {
    set pole 1.0
    return [expr {$tau / ($tau - $pole) * (exp(-$x / $tau) - exp(-$x / $pole))}]
}

# The same step with VBN kicked at start by the switched cells' share of the
# full-scale kick, then recovering with tau_vbn; the sunk current is the
# cells' times 1 + gm times VBN's shift.
proc expected_bias {a b start tau kick gm tau_vbn times} {
    set avdd   1.8
    set ohm    250.0
    set offset 1.2e-09
    set before [expr {($avdd - [static_vout $avdd $ohm $offset $::known $a]) / $ohm - $offset}]
    set after  [expr {($avdd - [static_vout $avdd $ohm $offset $::known $b]) / $ohm - $offset}]
    set gain   [expr {$gm * $kick * abs($b - $a) / 255.0}]
    set joint  [expr {$tau * $tau_vbn / ($tau + $tau_vbn)}]
    set values {}
    foreach time $times {
        set x [expr {max(0.0, $time - $start)}]
        set cells [expr {$after + ($before - $after) * exp(-$x / $tau)}]
        set current [expr {$offset + $cells * (1.0 + ($time <= $start ? 0.0 : $gain) * exp(-$x / $tau_vbn))}]
        set voltage [expr {$avdd - $ohm * ($offset + $after)
            + $ohm * ($after - $before) * exp(-$x / 1.0)
            - $ohm * (($before - $after) * [pole_follow $tau $x]
                      + $gain * $after * [pole_follow $tau_vbn $x]
                      + $gain * ($before - $after) * [pole_follow $joint $x])}]
        lappend values $current $voltage
    }
    return $values
}

proc near_step {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach {current voltage} $expected {other_current other_voltage} $actual {
        if {abs($other_current - $current) > 1e-12 || abs($other_voltage - $voltage) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch step near_step

set rise_times {-1.0 1.25 1.5 2.0 3.75 6.0 12.5 47.0}
set fall_times {-1.0 3.5 4.0 4.25 5.0 7.5 20.0 47.0}

test step-1.1 {rise held until strobe_ns after the edge, then cell_on_ns and the pole} -body {
    response [record model_step $step_params +from=3 +to=250] $rise_times
} -match step -result [expected 3 250 1.3 2.5 $rise_times]

test step-1.2 {late data: fall string_ns after the data, then cell_off_ns and the pole} -body {
    response [record model_step $step_params +from=200 +to=10 +lead_ns=5] $fall_times
} -match step -result [expected 200 10 4.0 1.2 $fall_times]

test step-1.4 {rise with VBN pulled down by the cells turning on} -body {
    response [record model_step $bias_params +from=3 +to=250] $rise_times
} -match step -result [expected_bias 3 250 1.3 2.5 -0.02 6.0 5.0 $rise_times]

test step-1.5 {fall with VBN lifted by the cells turning off} -body {
    response [record model_step $bias_params +from=200 +to=10 +lead_ns=5] $fall_times
} -match step -result [expected_bias 200 10 4.0 1.2 0.008 6.0 5.0 $fall_times]

# The cells that turn on and those that turn off wait unequal times after the
# strobe, so that a swapped delay shows.
set delayed_params [params delayed $known [dict merge [dict remove $settings corner seed] \
    {vbn_on_v 0 vbn_off_v 0 on_delay_ns 2.0 off_delay_ns 0.7}]]

test step-1.6 {rise on_delay_ns after the strobe} -body {
    response [record model_step $delayed_params +from=3 +to=250] {-1.0 3.0 3.5 4.0 6.0 12.5 47.0}
} -match step -result [expected 3 250 3.3 2.5 {-1.0 3.0 3.5 4.0 6.0 12.5 47.0}]

test step-1.7 {fall off_delay_ns after the strobe} -body {
    response [record model_step $delayed_params +from=250 +to=3] {-1.0 1.75 2.0 2.5 4.0 9.0 47.0}
} -match step -result [expected 250 3 2.0 1.2 {-1.0 1.75 2.0 2.5 4.0 9.0 47.0}]

# The measure interpolates the model's 0.25 ns samples linearly.
proc within_20ps {expected actual} {
    if {[dict keys $expected] ne [dict keys $actual]} {
        return 0
    }
    dict for {name value} $expected {
        if {abs([dict get $actual $name] - $value) > 0.02} {
            return 0
        }
    }
    return 1
}
customMatch within_20ps within_20ps

# Load current of expected_bias at t ns after the edge
proc load_current {a b start tau kick t} {
    lassign [expected_bias $a $b $start $tau $kick 6.0 5.0 [list $t]] current voltage
    return [expr {(1.8 - $voltage) / 250.0}]
}

# first t in [low, high] where the load current crosses level, by bisection
proc crossing {a b start tau kick level low high} {
    set rising [expr {[load_current $a $b $start $tau $kick $high] > [load_current $a $b $start $tau $kick $low]}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set above [expr {[load_current $a $b $start $tau $kick $middle] > $level}]
        if {$above == $rising} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}

test wave-1.1 {the settle measure on the model's waveform: delays and settling of both steps} -body {
    set path [file join $folder bias_wave.txt]
    lassign [simulate model_step +params=$bias_params +wave=$path +from=0 +to=255 +lead_ns=22] status output
    if {$status} {
        error $output
    }
    measure::settle $path
} -match within_20ps -result [apply {{} {
    set up_final   [load_current 0 255 1.3 2.5 -0.02 48.2]
    set down_final [load_current 255 0 1.3 1.2 0.008 48.2]
    set zero       [load_current 0 255 1.3 2.5 -0.02 0.0]
    set lsb        [expr {($up_final - $down_final) / 255.0}]
    set up_delay   [crossing 0 255 1.3 2.5 -0.02 [expr {($zero + $up_final) / 2.0}] 1.3 20.0]
    set up_settle  [crossing 0 255 1.3 2.5 -0.02 [expr {$up_final - 0.5 * $lsb}] 1.3 48.0]
    set down_delay [crossing 255 0 1.3 1.2 0.008 [expr {($up_final + $down_final) / 2.0}] 1.3 20.0]
    set down_settle [crossing 255 0 1.3 1.2 0.008 [expr {$down_final + 0.5 * $lsb}] 1.3 48.0]
    list up_ns $up_settle down_ns $down_settle delay_up_ns $up_delay delay_down_ns $down_delay
}}]

test wave-1.2 {no output file given} -body {
    lindex [simulate model_step +params=$bias_params] 0
} -result 1

test step-1.3 {the cells hold the previous code until the strobe} -body {
    set records [record model_step $step_params +from=40 +to=41]
    set currents {}
    foreach line $records {
        if {[lindex $line 0] < 1.3} {
            lappend currents [lindex $line 1]
        }
    }
    expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}
} -result 0.0

# ------------------------------------------------------------------------------
# Sine record
# ------------------------------------------------------------------------------

# VBN is held still here, since the kick of a sine's largest steps still
# shows at a microvolt when the next code is loaded.
set still [dict merge $corner {vbn_on_v 0 vbn_off_v 0}]

test sine-1.1 {each sample is the settled output of its code} -body {
    set lines [record model_sine [params still $known $still] +samples=64 +cycles=5]
    set errors {}
    foreach line $lines {
        lassign $line index voltage
        set level [expr {127.5 + 127.5 * sin(2.0 * acos(-1) * 5 * $index / 64.0)}]
        set code [expr {min(255, max(0, int(floor($level + 0.5))))}]
        lappend errors [expr {abs($voltage - [static_vout 1.62 240 2.5e-09 $known $code]) > 1e-6}]
    }
    list [llength $lines] [lsort -unique $errors]
} -result {64 0}

test sine-1.3 {the kick of the sine's steps is below 0.01 LSB at each sample} -body {
    set lines [record model_sine [params known $known $corner] +samples=64 +cycles=5]
    set worst 0.0
    foreach line $lines {
        lassign $line index voltage
        set level [expr {127.5 + 127.5 * sin(2.0 * acos(-1) * 5 * $index / 64.0)}]
        set code [expr {min(255, max(0, int(floor($level + 0.5))))}]
        set worst [expr {max($worst, abs($voltage - [static_vout 1.62 240 2.5e-09 $known $code]))}]
    }
    expr {$worst < 0.01 * 240 * 4e-6}
} -result 1

test sine-1.2 {cycles not prime to samples} -body {
    lindex [simulate model_sine +params=[params known $known $corner] \
        +out=[file join $folder refused.txt] +samples=64 +cycles=6] 0
} -result 1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $folder
exit [expr {$failed > 0}]
