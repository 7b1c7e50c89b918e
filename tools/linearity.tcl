# ------------------------------------------------------------------------------
# linearity.tcl -- DNL, INL, agreement and SFDR of a transfer
# ------------------------------------------------------------------------------

namespace eval linearity {
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable pi             3.14159265358979323846
}

proc linearity::fail {message} {
    return -code error -errorcode {LINEARITY} $message
}

# ------------------------------------------------------------------------------
# Index and value files
# ------------------------------------------------------------------------------
# The model's testbenches write one "index value" pair a line, indices
# counting from 0.

proc linearity::read_pairs {path count} {
    variable number_pattern

    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set pattern "^\\s*($number_pattern)\\s+($number_pattern)\\s*\$"
    set values {}
    set expected 0
    foreach line $lines {
        if {![regexp $pattern $line -> index value]} {
            fail "$path: line [expr {$expected + 1}] does not parse"
        }
        if {[scan $index %d] != $expected || [scan $index %g] != $expected} {
            fail "$path: line [expr {$expected + 1}] holds index $index, not $expected"
        }
        lappend values [scan $value %g]
        incr expected
    }
    if {$expected != $count} {
        fail "$path: $expected values, not $count"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Endpoint DNL and INL
# ------------------------------------------------------------------------------
# The line runs through the first and last codes, so the sign of the transfer
# does not matter. Each figure is the largest magnitude over the codes.

proc linearity::endpoint {values} {
    set count [llength $values]
    if {$count < 3} {
        fail "a transfer of $count codes"
    }
    set first [lindex $values 0]
    set lsb   [expr {([lindex $values end] - $first) / double($count - 1)}]
    if {$lsb == 0} {
        fail "the transfer has no span"
    }

    set dnl 0.0
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        set dnl [expr {max($dnl, abs(($next - $previous) / $lsb - 1.0))}]
    }
    set inl  0.0
    set code 0
    foreach value $values {
        set inl [expr {max($inl, abs(($value - $first) / $lsb - $code))}]
        incr code
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

# ------------------------------------------------------------------------------
# Agreement at chosen codes
# ------------------------------------------------------------------------------
# The model's list runs over all codes, the reference gives some codes as a
# dict, 0 and 255 among them. The worst difference is given in LSB of the
# reference's line through its first and last codes.

proc linearity::agreement {model reference} {
    set last [expr {[llength $model] - 1}]
    foreach code [list 0 $last] {
        if {![dict exists $reference $code]} {
            fail "the reference lacks code $code"
        }
    }
    set lsb [expr {abs([dict get $reference $last] - [dict get $reference 0]) / double($last)}]
    if {$lsb == 0} {
        fail "the reference has no span"
    }
    set worst 0.0
    dict for {code value} $reference {
        if {$code < 0 || $code > $last} {
            fail "code $code is outside the transfer"
        }
        set worst [expr {max($worst, abs([lindex $model $code] - $value))}]
    }
    return [expr {$worst / $lsb}]
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# iterative radix-2 transform of real samples; returns magnitudes of bins 0 to N/2
proc linearity::magnitudes {samples} {
    variable pi

    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    if {$count < 8 || (1 << $bits) != $count} {
        fail "a record of $count samples; the transform needs a power of two"
    }

    # bit-reversed order
    set real      [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset real $reversed [lindex $samples $i]
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imaginary $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real      $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real      $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }

    set result {}
    for {set i 0} {$i <= $count / 2} {incr i} {
        lappend result [expr {hypot([lindex $real $i], [lindex $imaginary $i])}]
    }
    return $result
}

# A coherent record puts the tone in bin cycles alone, so no window is used.
# SFDR is the tone over the largest other bin between DC and half the rate.
proc linearity::sfdr {samples cycles} {
    set bins [magnitudes $samples]
    if {$cycles < 1 || $cycles >= [llength $bins] - 1} {
        fail "a tone of $cycles cycles does not fit the record"
    }
    set tone [lindex $bins $cycles]
    set spur 0.0
    set index 0
    foreach bin $bins {
        if {$index != 0 && $index != $cycles} {
            set spur [expr {max($spur, $bin)}]
        }
        incr index
    }
    if {$tone <= $spur} {
        fail "the tone's bin $cycles is not the largest"
    }
    if {$spur == 0} {
        fail "the record holds no spur at all"
    }
    return [expr {20.0 * log10($tone / $spur)}]
}
