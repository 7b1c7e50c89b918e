# ------------------------------------------------------------------------------
# tolerance.tcl -- one bench at one reltol, with its figures and cost
# ------------------------------------------------------------------------------
# tclsh tools/tolerance.tcl BENCH CORNER RELTOL FOLDER
# The bench runs through signoff sim on a configuration typed into FOLDER from
# signoff/myscad.toml with only the reltol of [spice] options changed. A deck's
# own .options line comes later in the run and wins, and the cost is read from
# the rusage all that the deck prints, so a deck that sets another reltol or
# prints no rusage all fails here.

set root     [file normalize [file join [file dirname [info script]] ..]]
set period   50e-9
set number   {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}

lassign $argv bench corner reltol folder
if {[llength $argv] != 4 || ![string is double -strict $reltol]} {
    puts stderr "usage: tclsh tools/tolerance.tcl BENCH CORNER RELTOL FOLDER"
    exit 1
}
cd $root
set folder [file normalize $folder]

proc fail {message} {
    global bench reltol
    puts stderr "tolerance: $bench at $reltol: $message"
    exit 1
}

# the last reltol on the deck's .option lines, which ngspice takes
proc reltol_of {deck} {
    set found ""
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\.options?\s} $line]
                && [regexp -nocase {\mreltol\s*=\s*([^\s,]+)} $line -> value]} {
            set found $value
        }
    }
    return $found
}

proc deck_of {config bench} {
    foreach block [lrange [split [string map {"[[bench]]" \x01} $config] \x01] 1 end] {
        if {[regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name] && $name eq $bench
                && [regexp {(?n)^deck\s*=\s*"([^"]+)"} $block -> deck]} {
            return $deck
        }
    }
    fail "signoff/myscad.toml lists no deck for bench $bench"
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

set text [slurp signoff/myscad.toml]
set pattern {(?n)^(options\s*=\s*"[^"\n]*\mreltol=)[^\s"]+}
if {[regexp -all $pattern $text] != 1} {
    fail "signoff/myscad.toml needs one options line with a reltol"
}
regsub $pattern $text "\\1$reltol" text

file mkdir $folder
set config [file join $folder myscad.toml]
set channel [open $config w]
puts -nonewline $channel $text
close $channel

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# A whole-DAC run takes minutes, so a deck that cannot give this study's
# figures is turned away before it runs.

set source [deck_of $text $bench]
set committed [slurp $source]
set own [reltol_of $committed]
if {$own ne "" && [scan $own %g] != [scan $reltol %g]} {
    fail "$source sets its own reltol=$own, after the configuration's options"
}
if {![regexp -line {^\s*rusage\s+all\s*$} $committed]} {
    fail "$source prints no rusage all, from which the cost is read"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set out [file join $folder run]
if {[catch {
    exec signoff sim $config $bench --corner $corner --out $out 2>@1
} output]} {
    fail "signoff sim failed: $output"
}

set lines [lsearch -all -inline -glob [split $output \n] "$bench $corner: *"]
if {[llength $lines] != 1} {
    fail "no line of figures in: $output"
}
set values {}
foreach item [split [string range [lindex $lines 0] [string length "$bench $corner: "] end] ,] {
    if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $item -> name value]} {
        fail "cannot read '[string trim $item]'"
    }
    lappend values $name $value
}

set run  [file join $out spec $bench $corner]
set deck [slurp [file join $run run.sp]]
set log  [slurp [file join $run run.log]]

# ------------------------------------------------------------------------------
# Tolerance in force
# ------------------------------------------------------------------------------
set used [reltol_of $deck]
if {$used eq "" || [scan $used %g] != [scan $reltol %g]} {
    fail "the run used reltol=$used, not $reltol"
}

# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

foreach {key pattern} {
    points      {Transient timepoints\s*=\s*(\S+)}
    iterations  {Transient iterations\s*=\s*(\S+)}
    transient   {Transient analysis time\s*=\s*(\S+)}
    elapsed     {Total elapsed time \(seconds\)\s*=\s*(\S+)}
} {
    if {![regexp $pattern $log -> cost($key)]} {
        fail "no '$key' in the run's log: benches/$bench.sp prints no rusage all"
    }
}

if {![regexp -nocase -line {^\.?tran\s+\S+\s+([0-9.]+)([fpnum]?)(?:\s+\S+\s+\S+)?\s*$} $deck -> stop unit]} {
    fail "no tran line in the run's deck"
}
set stop [expr {$stop * ($unit eq "" ? 1 : [dict get $suffixes [string tolower $unit]])}]
set cycles [expr {$stop / $period}]

puts -nonewline "$bench $corner reltol=$reltol"
foreach {name value} $values { puts -nonewline " $name=$value" }
puts ""
puts [format "cost %s %s reltol=%s cycles=%.1f points=%d iterations=%d transient_s=%.0f elapsed_s=%.0f points_per_cycle=%.0f seconds_per_cycle=%.1f" \
    $bench $corner $reltol $cycles $cost(points) $cost(iterations) $cost(transient) \
    $cost(elapsed) [expr {$cost(points) / $cycles}] [expr {$cost(transient) / $cycles}]]
