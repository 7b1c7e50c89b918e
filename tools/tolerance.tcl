# ------------------------------------------------------------------------------
# tolerance.tcl -- one bench at one reltol, with its figures and cost
# ------------------------------------------------------------------------------
# tclsh tools/tolerance.tcl BENCH CORNER RELTOL FOLDER
# Prints the bench's figures, then the cost of the run: time points,
# iterations and seconds, in all and per 50 ns clock cycle.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools standalone.tcl]
source [file join $root tools measure.tcl]

lassign $argv bench corner reltol folder
if {$folder eq ""} {
    puts stderr "usage: tclsh tools/tolerance.tcl BENCH CORNER RELTOL FOLDER"
    exit 1
}

# figure and its argument for each bench
set figures {
    function    {function {}}
    settle      {settle   {}}
    glitch      {glitch   {}}
    ramp        {ramp     {}}
    dsr         {dsr      20}
    supply      {supply   {}}
    power       {power    {}}
    feedthrough {feedthrough {}}
}

if {[catch {
    standalone::prepare $bench $corner $folder \
        [list {^\.options reltol=\S+} ".options reltol=$reltol"] "rusage all"
    set log [standalone::run $bench $folder]
    lassign [dict get $figures $bench] figure argument
    set values [measure::$figure [file join $folder $bench.txt] {*}$argument]
} message]} {
    puts stderr "tolerance: $bench at $reltol: $message"
    exit 1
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
        puts stderr "tolerance: no '$key' in the run's statistics"
        exit 1
    }
}
set deck [open [file join $folder $bench.sp]]
set text [read $deck]
close $deck
if {![regexp -line {^tran\s+\S+\s+(\S+)n\s*$} $text -> stop]} {
    puts stderr "tolerance: no tran line in $bench"
    exit 1
}
set cycles [expr {$stop / 50.0}]

puts -nonewline "$bench $corner reltol=$reltol"
foreach {name value} $values { puts -nonewline " $name=$value" }
puts ""
puts [format "cost %s %s reltol=%s cycles=%.1f points=%d iterations=%d transient_s=%.0f elapsed_s=%.0f points_per_cycle=%.0f seconds_per_cycle=%.1f" \
    $bench $corner $reltol $cycles $cost(points) $cost(iterations) $cost(transient) \
    $cost(elapsed) [expr {$cost(points) / $cycles}] [expr {$cost(transient) / $cycles}]]
