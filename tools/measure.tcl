# ------------------------------------------------------------------------------
# measure.tcl -- figures from the DAC benches' waveforms
# ------------------------------------------------------------------------------

namespace eval measure {
    variable strobe_offset  0.5e-9
    variable keep_fraction  0.9
    variable supply_span    0.2
    variable code_columns   {clk rst_n d0 d1 d2 d3 d4 d5 d6 d7}
    variable common_columns [concat $code_columns iout]
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} $message
}

# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

proc measure::load {path names {scale time}} {
    variable number_pattern

    if {![file isfile $path]} {
        fail "no waveform file $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    # header
    set lines [split $text \n]
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        fail "$path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne $scale} {
        fail "$path: the first vector is not $scale"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        fail "$path: a vector name appears twice"
    }
    set width [llength $header]

    # rows
    set line_pattern "^\\s*$number_pattern\(?:\\s+$number_pattern\)*\\s*\$"
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $line_pattern $line] || [llength $line] != $width} {
            fail "$path: line $line_number does not parse"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path: too few samples"
    }

    # columns by name
    # Read numbers with scan, since expr takes a leading zero as octal.
    set wave [dict create]
    foreach name [linsert $names 0 $scale] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path: missing column $name"
        }
        dict set wave $name [lmap row $rows {scan [lindex $row $index] %g}]
    }

    set previous -Inf
    foreach t [dict get $wave $scale] {
        if {$t < $previous} {
            fail "$path: $scale runs backwards at $t"
        }
        set previous $t
    }
    return $wave
}

# ------------------------------------------------------------------------------
# Interpolation and crossings
# ------------------------------------------------------------------------------

proc measure::value_at {times values t} {
    set i [lsearch -bisect -real $times $t]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc measure::window {times values start stop} {
    set points [list [list $start [value_at $times $values $start]]]
    set count [llength $times]
    set i [expr {[lsearch -bisect -real $times $start] + 1}]
    while {$i < $count && [lindex $times $i] < $stop} {
        if {[lindex $times $i] > $start} {
            lappend points [list [lindex $times $i] [lindex $values $i]]
        }
        incr i
    }
    lappend points [list $stop [value_at $times $values $stop]]
    return $points
}

proc measure::rising {times values threshold} {
    set crossings {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $threshold && $v1 >= $threshold} {
            lappend crossings [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $crossings
}

proc measure::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# ------------------------------------------------------------------------------
# Periods, codes and runs
# ------------------------------------------------------------------------------

proc measure::threshold {wave} {
    set top [tcl::mathfunc::max {*}[dict get $wave clk]]
    if {$top <= 0} {
        fail "clk never rises above 0 V"
    }
    return [expr {$top / 2.0}]
}

proc measure::periods {wave} {
    variable strobe_offset
    variable keep_fraction

    set times     [dict get $wave time]
    set threshold [threshold $wave]
    set edges     [rising $times [dict get $wave clk] $threshold]
    if {[llength $edges] < 2} {
        fail "fewer than two rising clk edges"
    }

    # period ends
    set lengths {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend lengths [expr {$stop - $start}]
    }
    set ends [lrange $edges 1 end]
    if {[lindex $times end] - [lindex $edges end] >= $keep_fraction * [median $lengths]} {
        lappend ends [lindex $times end]
    }

    # codes and samples
    set periods {}
    foreach start [lrange $edges 0 [llength $ends]-1] stop $ends {
        set strobe [expr {$stop - $strobe_offset}]
        if {$strobe <= $start} {
            fail "a clk period is shorter than the strobe offset"
        }
        set reset [expr {[value_at $times [dict get $wave rst_n] $start] < $threshold}]
        set code 0
        if {!$reset} {
            for {set bit 7} {$bit >= 0} {incr bit -1} {
                set level [value_at $times [dict get $wave d$bit] $start]
                set code [expr {2 * $code + ($level > $threshold)}]
            }
        }
        lappend periods [dict create \
            start  $start \
            end    $stop \
            code   $code \
            reset  $reset \
            strobe $strobe \
            sample [expr {[dict exists $wave iout]
                ? [value_at $times [dict get $wave iout] $strobe] : {}}]]
    }
    return $periods
}

proc measure::runs {periods} {
    set runs {}
    set index 0
    foreach period $periods {
        set code [dict get $period code]
        if {[llength $runs] > 0 && [dict get [lindex $runs end] code] == $code} {
            lset runs end [dict replace [lindex $runs end] last $index]
        } else {
            lappend runs [dict create code $code first $index last $index]
        }
        incr index
    }
    return $runs
}

proc measure::last_run {runs code} {
    for {set r [expr {[llength $runs] - 1}]} {$r >= 0} {incr r -1} {
        if {[dict get [lindex $runs $r] code] == $code} {
            return [lindex $runs $r]
        }
    }
    fail "code $code is absent"
}

proc measure::settled {periods run} {
    return [dict get [lindex $periods [dict get $run last]] sample]
}

proc measure::check_lsb {lsb} {
    if {$lsb <= 0} {
        fail "the LSB is zero or negative"
    }
    return $lsb
}

proc measure::extreme_lsb {periods runs} {
    set codes [lmap period $periods {dict get $period code}]
    set low   [tcl::mathfunc::min {*}$codes]
    set high  [tcl::mathfunc::max {*}$codes]
    if {$high == $low} {
        fail "every period holds code $low"
    }
    set y_low  [settled $periods [last_run $runs $low]]
    set y_high [settled $periods [last_run $runs $high]]
    return [check_lsb [expr {($y_high - $y_low) / ($high - $low)}]]
}

proc measure::code_lsb {periods runs code} {
    set y_code [settled $periods [last_run $runs $code]]
    set y_zero [settled $periods [last_run $runs 0]]
    return [check_lsb [expr {($y_code - $y_zero) / double($code)}]]
}

proc measure::after_reset {periods} {
    set first 0
    set index 0
    foreach period $periods {
        incr index
        if {[dict get $period reset]} {
            set first $index
        }
    }
    if {$first >= [llength $periods]} {
        fail "no period follows the last reset period"
    }
    return [lrange $periods $first end]
}

proc measure::final_run {periods runs} {
    set run [lindex $runs end]
    if {[dict get $run code] == 0} {
        fail "the last run holds code 0"
    }
    return $run
}

proc measure::transition {runs old new} {
    for {set r 1} {$r < [llength $runs]} {incr r} {
        if {[dict get [lindex $runs $r] code] == $new
                && [dict get [lindex $runs $r-1] code] == $old} {
            return [list [lindex $runs $r-1] [lindex $runs $r]]
        }
    }
    fail "no run of code $new directly follows a run of code $old"
}

# Output, clock, clock periods, code runs and the LSB from codes 0 and 255
proc measure::code_steps {path} {
    variable common_columns

    set wave    [load $path $common_columns]
    set periods [periods $wave]
    set runs    [runs $periods]
    return [dict create \
        times   [dict get $wave time] \
        clk     [dict get $wave clk] \
        current [dict get $wave iout] \
        periods $periods \
        runs    $runs \
        lsb     [extreme_lsb $periods $runs]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc measure::function {path} {
    variable common_columns

    set wave    [load $path $common_columns]
    set periods [periods $wave]
    set runs    [runs $periods]
    set y0      [settled $periods [last_run $runs 0]]
    set y255    [settled $periods [last_run $runs 255]]
    set lsb     [check_lsb [expr {($y255 - $y0) / 255.0}]]

    set worst 0.0
    set judged [after_reset $periods]
    foreach period $judged {
        set line  [expr {$y0 + [dict get $period code] * $lsb}]
        set error [expr {abs([dict get $period sample] - $line) / $lsb}]
        set worst [expr {max($worst, $error)}]
    }
    return [list error_lsb $worst lsb_ua [expr {$lsb * 1e6}] codes [llength $judged]]
}

# The delay is the first crossing of the level halfway between the settled
# outputs before and after the step; a falling step is negated for rising.
proc measure::half_step {points from to} {
    set sign   [expr {$to > $from ? 1 : -1}]
    set times  [lmap point $points {lindex $point 0}]
    set values [lmap point $points {expr {$sign * [lindex $point 1]}}]
    set crossings [rising $times $values [expr {$sign * ($from + $to) / 2.0}]]
    if {![llength $crossings]} {
        fail "the output never crosses half of the step"
    }
    return [lindex $crossings 0]
}

proc measure::settle {path} {
    set recorded [code_steps $path]
    dict with recorded {}

    set results {}
    set delays  {}
    foreach {name old new} {up 0 255 down 255 0} {
        lassign [transition $runs $old $new] old_run run
        set edge   [dict get [lindex $periods [dict get $run first]] start]
        set stop   [dict get [lindex $periods [dict get $run last]] strobe]
        set final  [settled $periods $run]
        set upper  [expr {$final + 0.5 * $lsb}]
        set lower  [expr {$final - 0.5 * $lsb}]
        set points [window $times $current $edge $stop]

        # last exit, searched backwards
        set leave $edge
        set outside 0
        for {set i [expr {[llength $points] - 1}]} {$i >= 0} {incr i -1} {
            lassign [lindex $points $i] t v
            if {$v > $upper || $v < $lower} {
                set outside 1
                break
            }
        }
        if {$outside} {
            lassign [lindex $points $i+1] t1 v1
            set bound [expr {$v > $upper ? $upper : $lower}]
            set leave [expr {$t + ($bound - $v) / ($v1 - $v) * ($t1 - $t)}]
        }
        lappend results ${name}_ns [expr {($leave - $edge) * 1e9}]

        set cross [half_step $points [settled $periods $old_run] $final]
        lappend delays delay_${name}_ns [expr {($cross - $edge) * 1e9}]
    }
    return [concat $results $delays]
}

# The band of a carry opens at the falling clk edge that opens the latch to
# the new code and closes at the sample point of the period that loads it, so
# the strings' movement under skewed bits is inside it. The old level is read
# at the strobe offset before that falling edge, before the latch passes any
# bit of the new code. A code held for one period shares its clock-low half
# with the band of the carry that follows it.
proc measure::carry_band {times current periods runs falls old new} {
    variable strobe_offset

    lassign [transition $runs $old $new] old_run new_run
    set loading [lindex $periods [dict get $new_run first]]
    set opening [lindex $falls [lsearch -bisect -real $falls [dict get $loading start]]]
    set y_old   [value_at $times $current [expr {$opening - $strobe_offset}]]
    set y_new   [settled $periods $new_run]
    set lower   [expr {min($y_old, $y_new)}]
    set upper   [expr {max($y_old, $y_new)}]

    set worst 0.0
    foreach point [window $times $current $opening [dict get $loading strobe]] {
        set v [lindex $point 1]
        set worst [expr {max($worst, $v - $upper, $lower - $v)}]
    }
    return $worst
}

proc measure::glitch {path} {
    set recorded [code_steps $path]
    dict with recorded {}

    set inverted [lmap value $clk {expr {-$value}}]
    set falls    [rising $times $inverted [expr {-[threshold $recorded]}]]

    # worst of both directions first, then each direction
    set worst {}
    set each  {}
    foreach {low high} {127 128 63 64} {
        set up   [carry_band $times $current $periods $runs $falls $low $high]
        set down [carry_band $times $current $periods $runs $falls $high $low]
        lappend worst band_${low}_${high}_lsb [expr {max($up, $down) / $lsb}]
        lappend each  band_${low}_${high}_rising_lsb [expr {$up / $lsb}] \
                      band_${high}_${low}_lsb [expr {$down / $lsb}]
    }
    return [concat $worst $each]
}

proc measure::ramp {path} {
    set recorded [code_steps $path]
    dict with recorded {}

    set smallest Inf
    set steps 0
    foreach previous [lrange $periods 0 end-1] next [lrange $periods 1 end] {
        if {[dict get $next code] != [dict get $previous code] + 1} {
            continue
        }
        set step [expr {([dict get $next sample] - [dict get $previous sample]) / $lsb}]
        set smallest [expr {min($smallest, $step)}]
        incr steps
    }
    if {$steps == 0} {
        fail "no period raises the code by exactly 1"
    }
    return [list min_step_lsb $smallest steps $steps]
}

proc measure::dsr {path count} {
    variable common_columns

    if {![string is integer -strict $count] || $count < 2} {
        fail "the sample count must be an integer of at least 2"
    }
    set wave    [load $path $common_columns]
    set periods [periods $wave]
    set runs    [runs $periods]
    set run     [final_run $periods $runs]
    set code    [dict get $run code]
    set lsb     [code_lsb $periods $runs $code]

    set first [expr {[dict get $run last] - $count + 1}]
    if {$first < [dict get $run first]} {
        fail "the last run holds fewer than $count periods"
    }
    set samples [lmap period [lrange $periods $first [dict get $run last]] {
        dict get $period sample
    }]
    set span [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    return [list ripple_lsb [expr {$span / $lsb}]]
}

proc measure::supply {path} {
    variable common_columns
    variable supply_span

    set wave    [load $path [concat $common_columns avdd]]
    set times   [dict get $wave time]
    set supply  [dict get $wave avdd]
    set periods [periods $wave]

    set lowest  [tcl::mathfunc::min {*}$supply]
    set highest [tcl::mathfunc::max {*}$supply]
    if {$highest - $lowest < $supply_span} {
        fail "avdd spans less than $supply_span V"
    }
    set middle [expr {($lowest + $highest) / 2.0}]

    # last samples by group
    set found [dict create]
    foreach period $periods {
        set level [value_at $times $supply [dict get $period strobe]]
        if {$level < $middle} {
            set group low
        } elseif {$level > $middle} {
            set group high
        } else {
            continue
        }
        set code [dict get $period code]
        if {$code == 0 || $code == 255} {
            dict set found $group,$code [dict get $period sample]
        }
    }
    foreach key {low,0 low,255 high,255} {
        if {![dict exists $found $key]} {
            lassign [split $key ,] group code
            fail "no code-$code period while avdd is $group"
        }
    }
    set y0     [dict get $found low,0]
    set y_low  [dict get $found low,255]
    set y_high [dict get $found high,255]
    set lsb    [check_lsb [expr {($y_low - $y0) / 255.0}]]
    return [list fullscale_shift_lsb [expr {abs($y_high - $y_low) / $lsb}]]
}

proc measure::power {path} {
    variable common_columns

    set wave      [load $path [concat $common_columns avdd dvdd i_avdd i_dvdd]]
    set times     [dict get $wave time]
    set threshold [threshold $wave]

    # window between clock edges
    set releases [rising $times [dict get $wave rst_n] $threshold]
    if {[llength $releases] == 0} {
        fail "rst_n never goes high"
    }
    set release [lindex $releases end]
    set edges   [rising $times [dict get $wave clk] $threshold]
    set start   ""
    foreach edge $edges {
        if {$edge > $release} {
            set start $edge
            break
        }
    }
    set stop [lindex $edges end]
    if {$start eq "" || $stop <= $start} {
        fail "fewer than two rising clk edges after rst_n goes high"
    }

    # trapezoids, each supply alone
    set energies {}
    foreach supply {avdd dvdd} {
        set power [lmap voltage [dict get $wave $supply] current [dict get $wave i_$supply] {
            expr {$voltage * $current}
        }]
        set energy 0.0
        set points [window $times $power $start $stop]
        foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
            lassign $left t0 p0
            lassign $right t1 p1
            set energy [expr {$energy + ($p0 + $p1) / 2.0 * ($t1 - $t0)}]
        }
        lappend energies $energy
    }
    lassign $energies analog digital
    set span [expr {($stop - $start) / 1e3}]
    return [list total_mw [expr {($analog + $digital) / $span}] \
                 avdd_mw  [expr {$analog / $span}] \
                 dvdd_mw  [expr {$digital / $span}]]
}

# code and high column and row lines of each period after reset, read just
# before the clock falls
proc measure::onehot_table {path} {
    variable code_columns

    set lines {}
    for {set i 0} {$i < 16} {incr i} {
        lappend lines col$i row$i
    }
    set wave      [load $path [concat $code_columns $lines]]
    set times     [dict get $wave time]
    set threshold [threshold $wave]
    set periods   [periods $wave]

    # The latch holds a code only while the clock is high; once it falls the
    # next code runs through, so the lines are read just before the fall.
    variable strobe_offset
    set inverted {}
    foreach value [dict get $wave clk] { lappend inverted [expr {-$value}] }
    set falls [rising $times $inverted [expr {-$threshold}]]

    set table {}
    foreach period [after_reset $periods] {
        set strobe {}
        foreach fall $falls {
            if {$fall > [dict get $period start] && $fall < [dict get $period end]} {
                set strobe [expr {$fall - $strobe_offset}]
                break
            }
        }
        if {$strobe eq "" || $strobe <= [dict get $period start]} {
            fail "no falling clk edge inside a period"
        }
        set high [dict create col {} row {}]
        for {set i 0} {$i < 16} {incr i} {
            foreach kind {col row} {
                if {[value_at $times [dict get $wave $kind$i] $strobe] > $threshold} {
                    dict lappend high $kind $i
                }
            }
        }
        lappend table [list [dict get $period code] [dict get $high col] [dict get $high row]]
    }
    return $table
}

# The table goes beside the waveform as onehot_table.txt, one period a line:
# the code, then the high column and row lines, each list joined by commas
# and "-" when empty.
proc measure::onehot {path} {
    set table [onehot_table $path]

    set channel [open [file join [file dirname $path] onehot_table.txt] w]
    foreach entry $table {
        lassign $entry code columns rows
        puts $channel [format "%d %s %s" $code \
            [expr {[llength $columns] ? [join $columns ,] : "-"}] \
            [expr {[llength $rows] ? [join $rows ,] : "-"}]]
    }
    close $channel

    set onehot 0
    set codes  [dict create]
    foreach entry $table {
        lassign $entry code columns rows
        if {$columns eq [expr {$code % 16}] && $rows eq [expr {$code / 16}]} {
            incr onehot
            dict set codes $code 1
        }
    }
    return [list codes_checked [llength $table] codes_onehot $onehot codes_distinct [dict size $codes]]
}

proc measure::feedthrough {path} {
    variable common_columns

    set wave    [load $path $common_columns]
    set times   [dict get $wave time]
    set current [dict get $wave iout]
    set periods [periods $wave]
    set runs    [runs $periods]
    set run     [final_run $periods $runs]
    set lsb     [code_lsb $periods $runs [dict get $run code]]

    set first [expr {[dict get $run first] + 2}]
    if {$first > [dict get $run last]} {
        fail "the last run holds fewer than 3 periods"
    }
    set worst 0.0
    foreach period [lrange $periods $first [dict get $run last]] {
        set sample [dict get $period sample]
        foreach point [window $times $current [dict get $period start] [dict get $period end]] {
            set worst [expr {max($worst, abs([lindex $point 1] - $sample))}]
        }
    }
    return [list max_lsb [expr {$worst / $lsb}]]
}

# ------------------------------------------------------------------------------
# Unit currents
# ------------------------------------------------------------------------------
# The file lists the output current of cells 0 to 254 in raster order, each
# read with every unit on. Code n turns cells 0 to n - 1 on, so the endpoint
# line runs from no current at code 0 to the sum of all units at code 255.

# an index column must count 0, 1, 2 and so on, with count rows
proc measure::consecutive {path indices count name} {
    if {[llength $indices] != $count} {
        fail "$path: [llength $indices] ${name}s, not $count"
    }
    set expected 0
    foreach index $indices {
        if {abs($index - $expected) > 1e-6} {
            fail "$path: row $expected holds $name $index"
        }
        incr expected
    }
}

proc measure::units {path} {
    set table    [load $path {current} cell]
    set cells    [dict get $table cell]
    set units    [dict get $table current]

    consecutive $path $cells 255 cell

    set full_scale 0.0
    foreach cell $cells unit $units {
        if {!($unit > 0)} {
            fail "$path: cell [expr {round($cell)}] carries no current into the output"
        }
        set full_scale [expr {$full_scale + $unit}]
    }
    set lsb [expr {$full_scale / 255.0}]

    # spread and DNL
    set sum_squares 0.0
    set worst       0.0
    set worst_unit  0
    set dnl         0.0
    set index       0
    foreach unit $units {
        set deviation [expr {$unit - $lsb}]
        set sum_squares [expr {$sum_squares + $deviation * $deviation}]
        if {abs($deviation) > abs($worst)} {
            set worst      $deviation
            set worst_unit $index
        }
        set dnl [expr {max($dnl, abs($deviation / $lsb))}]
        incr index
    }
    set sigma [expr {sqrt($sum_squares / 254.0)}]

    # endpoint INL at codes 1 to 254
    set inl     0.0
    set current 0.0
    set code    0
    foreach unit [lrange $units 0 end-1] {
        set current [expr {$current + $unit}]
        incr code
        set inl [expr {max($inl, abs($current / $lsb - $code))}]
    }

    return [list \
        unit_ua        [expr {$lsb * 1e6}] \
        sigma_pct      [expr {100.0 * $sigma / $lsb}] \
        worst_pct      [expr {100.0 * $worst / $lsb}] \
        worst_unit     $worst_unit \
        dnl_lsb        $dnl \
        inl_lsb        $inl]
}

# ------------------------------------------------------------------------------
# Unit currents of one tile
# ------------------------------------------------------------------------------
# The tile bench sweeps codes 0 to 16 of one tile and writes the current into
# IOUT as total. Code n + 1 turns on one cell more than code n, so each step of
# the total is one unit current.

proc measure::tile_units {path} {
    set sweep  [load $path {code total} v-sweep]
    set codes  [dict get $sweep code]
    set totals [dict get $sweep total]

    consecutive $path $codes 17 code

    set units {}
    foreach previous [lrange $totals 0 end-1] next [lrange $totals 1 end] {
        lappend units [expr {$next - $previous}]
    }
    set mean [expr {[tcl::mathop::+ {*}$units] / double([llength $units])}]
    if {$mean <= 0} {
        fail "$path: the mean unit current is zero or negative"
    }
    set spread [expr {([tcl::mathfunc::max {*}$units] - [tcl::mathfunc::min {*}$units]) / $mean * 100}]
    return [list unit_ua [expr {$mean * 1e6}] spread_pct $spread]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc measure::figure {name path args} {
    set arity [dict create \
        function 0 settle 0 glitch 0 ramp 0 dsr 1 \
        supply 0 power 0 onehot 0 feedthrough 0 units 0 tile_units 0]
    if {![dict exists $arity $name]} {
        fail "unknown figure $name"
    }
    if {[llength $args] != [dict get $arity $name]} {
        fail "figure $name takes [dict get $arity $name] argument(s) after the file"
    }
    return [$name $path {*}$args]
}

proc measure::format_number {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

proc measure::main {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh measure.tcl FIGURE FILE ?ARGUMENT?"
    }
    set results [figure {*}$arguments]
    foreach {name value} $results {
        puts "$name = [format_number $value]"
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
    exit 0
}
