# ------------------------------------------------------------------------------
# linearity.test -- known answers for DNL, INL, agreement and SFDR
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools linearity.tcl]

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set folder [file join $temporary linearity-test-[pid]]
file mkdir $folder

proc near {expected actual} {
    return [expr {abs($actual - $expected) <= 1e-6 * max(1.0, abs($expected))}]
}
customMatch near near

# ------------------------------------------------------------------------------
# Transfers with known errors
# ------------------------------------------------------------------------------

# 256 codes of an ideal falling output, 1 mV a code from 1.8 V
proc ideal {} {
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        lappend values [expr {1.8 - 1e-3 * $code}]
    }
    return $values
}

# code 100's step is 1.5 LSB, and code 200's step 0.6 LSB, so the line moves
# by 0.1 LSB over 255 codes and both steps are measured against it
proc two_steps {first second} {
    set values {}
    set level 1.8
    for {set code 0} {$code < 256} {incr code} {
        lappend values $level
        set step 1e-3
        if {$code == 100} { set step [expr {$first * 1e-3}] }
        if {$code == 200} { set step [expr {$second * 1e-3}] }
        set level [expr {$level - $step}]
    }
    return $values
}

test endpoint-1.1 {ideal transfer} -body {
    set result [linearity::endpoint [ideal]]
    expr {max([dict get $result dnl], [dict get $result inl])}
} -match near -result 0.0

test endpoint-1.2 {larger step first} -body {
    # line LSB = (255 + 0.1) mV / 255; the 1.5 mV step gives DNL 0.4994
    dict get [linearity::endpoint [two_steps 1.5 0.6]] dnl
} -match near -result [expr {1.5 / (255.1 / 255.0) - 1.0}]

test endpoint-1.3 {larger step last} -body {
    dict get [linearity::endpoint [two_steps 0.6 1.5]] dnl
} -match near -result [expr {1.5 / (255.1 / 255.0) - 1.0}]

test endpoint-1.4 {INL of a bow} -body {
    # an arc 2 mV deep at midscale, zero at both ends
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        set bow [expr {2e-3 * 4.0 * $code * (255 - $code) / (255.0 * 255.0)}]
        lappend values [expr {1.8 - 1e-3 * $code - $bow}]
    }
    dict get [linearity::endpoint $values] inl
} -match near -result [expr {2.0 * 4.0 * 127 * 128 / (255.0 * 255.0)}]

test endpoint-1.5 {a rising transfer gives the same figures} -body {
    set falling [two_steps 1.5 0.6]
    set rising [lmap value $falling {expr {2.0 - $value}}]
    expr {[dict get [linearity::endpoint $rising] dnl]
          - [dict get [linearity::endpoint $falling] dnl]}
} -match near -result 0.0

test endpoint-1.6 {a flat transfer fails} -body {
    linearity::endpoint [lrepeat 256 1.8]
} -returnCodes error -result {the transfer has no span}

# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

# the reference at four codes of the ideal transfer
proc reference {} {
    set ideal [ideal]
    set codes {}
    foreach code {0 16 128 255} {
        dict set codes $code [lindex $ideal $code]
    }
    return $codes
}

test agreement-1.1 {worst of two differences, larger first} -body {
    set model [ideal]
    lset model 16  [expr {[lindex $model 16]  + 0.2e-3}]
    lset model 128 [expr {[lindex $model 128] - 0.1e-3}]
    linearity::agreement $model [reference]
} -match near -result 0.2

test agreement-1.2 {worst of two differences, larger last} -body {
    set model [ideal]
    lset model 16  [expr {[lindex $model 16]  + 0.1e-3}]
    lset model 128 [expr {[lindex $model 128] - 0.2e-3}]
    linearity::agreement $model [reference]
} -match near -result 0.2

test agreement-1.3 {a difference away from the reference codes is not counted} -body {
    set model [ideal]
    lset model 17 [expr {[lindex $model 17] + 5e-3}]
    linearity::agreement $model [reference]
} -match near -result 0.0

test agreement-1.4 {a reference without code 255 fails} -body {
    linearity::agreement [ideal] [dict remove [reference] 255]
} -returnCodes error -result {the reference lacks code 255}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# a tone of cycles periods in count samples and spurs given as {bin amplitude}
proc tone {count cycles spurs} {
    set pi 3.14159265358979323846
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {1.7 + 0.1 * sin(2.0 * $pi * $cycles * $i / $count)}]
        foreach {bin amplitude} $spurs {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $i / $count + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

test sfdr-1.1 {one spur 60 dB down} -body {
    linearity::sfdr [tone 1024 51 {153 1e-4}] 51
} -match near -result 60.0

test sfdr-1.2 {larger spur first} -body {
    linearity::sfdr [tone 1024 51 {102 2e-4 153 1e-4}] 51
} -match near -result [expr {20.0 * log10(0.1 / 2e-4)}]

test sfdr-1.3 {larger spur last} -body {
    linearity::sfdr [tone 1024 51 {102 1e-4 153 2e-4}] 51
} -match near -result [expr {20.0 * log10(0.1 / 2e-4)}]

test sfdr-1.4 {the offset is not a spur} -body {
    linearity::sfdr [tone 256 11 {37 1e-3}] 11
} -match near -result 40.0

test sfdr-1.5 {a record that is no power of two fails} -body {
    linearity::sfdr [tone 1000 51 {153 1e-4}] 51
} -returnCodes error -match glob -result {*1000 samples*}

test sfdr-1.6 {a tone at the wrong bin fails} -body {
    linearity::sfdr [tone 1024 51 {153 1e-4}] 53
} -returnCodes error -match glob -result {*bin 53 is not the largest}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc write_case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test read-1.1 {three pairs} -body {
    linearity::read_pairs [write_case three "0 1.8\n1 1.799e+00\n2 1.798\n"] 3
} -result {1.8 1.799 1.798}

test read-1.2 {missing file} -body {
    linearity::read_pairs [file join $folder absent] 3
} -returnCodes error -match glob -result {no file *}

test read-1.3 {garbled value} -body {
    linearity::read_pairs [write_case garbled "0 1.8\n1 x\n2 1.798\n"] 3
} -returnCodes error -match glob -result {*line 2 does not parse}

test read-1.4 {a line short} -body {
    linearity::read_pairs [write_case short "0 1.8\n1 1.799\n"] 3
} -returnCodes error -match glob -result {*2 values, not 3}

test read-1.5 {indices out of order} -body {
    linearity::read_pairs [write_case swapped "0 1.8\n2 1.798\n1 1.799\n"] 3
} -returnCodes error -match glob -result {*line 2 holds index 2, not 1}

test read-1.6 {empty file} -body {
    linearity::read_pairs [write_case empty ""] 3
} -returnCodes error -match glob -result {*0 values, not 3}

file delete -force $folder
cleanupTests
