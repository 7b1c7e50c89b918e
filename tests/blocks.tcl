# ------------------------------------------------------------------------------
# blocks.tcl -- block benches of the design review, with their bounds
# ------------------------------------------------------------------------------
# Runs the project's own block benches standalone, several at once, and checks
# each figure against the bound the design review sets. The corners use the
# kit's library sections with typical passives.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools standalone.tcl]
source [file join $root tools measure.tcl]

set jobs   [expr {[info exists env(BLOCK_JOBS)] ? $env(BLOCK_JOBS) : 6}]
set base   [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    blocks.[pid]]

# ------------------------------------------------------------------------------
# Runs and bounds
# ------------------------------------------------------------------------------
# bench        corners           figure             bound

set bounds {
    frontend    {tt slow fast}    codes_onehot       {== 256}
    frontend    {tt slow fast}    codes_distinct     {== 256}
    frontend    {tt slow fast}    stb_lead_on_ns     {>= 0.2}
    frontend    {tt slow fast}    stb_lag_off_ns     {>= 0.2}
    frontend    {tt slow fast}    nonoverlap_ns      {>= 0.3}
    bias        {tt slow fast}    vbn_shift_uv       {<= 85}
    feedthrough {slow fast}       max_lsb            {<= 0.2}
    string      {slow}            path_90_ns         {<= 18}
}

set measured {
    frontend    {onehot frontend.txt}
    feedthrough {feedthrough feedthrough.txt}
}

set runs {}
foreach {bench corners figure bound} $bounds {
    foreach corner $corners {
        if {[lsearch -exact $runs [list $bench $corner]] < 0} {
            lappend runs [list $bench $corner]
        }
    }
}

# ------------------------------------------------------------------------------
# Run, several at a time
# ------------------------------------------------------------------------------

proc launch {bench corner} {
    global base
    set folder [file join $base ${bench}_$corner]
    standalone::prepare $bench $corner $folder
    set script "[standalone::command $bench $folder]; echo \$?"
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    return $channel
}

set pending $runs
set running {}
array set status {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $pending]} {
        set run [lindex $pending 0]
        set pending [lrange $pending 1 end]
        lappend running [list [launch {*}$run] $run]
    }
    set still {}
    foreach entry $running {
        lassign $entry channel run
        if {[gets $channel line] >= 0} {
            set status($run) $line
            close $channel
        } elseif {[eof $channel]} {
            set status($run) eof
            catch {close $channel}
        } else {
            lappend still $entry
        }
    }
    set running $still
    after 2000
}

# ------------------------------------------------------------------------------
# Figures and checks
# ------------------------------------------------------------------------------

set failures 0
foreach run $runs {
    lassign $run bench corner
    set folder [file join $base ${bench}_$corner]
    set figures {}
    if {$status($run) ne "0"} {
        puts "FAIL  $bench $corner: ngspice ended with $status($run)"
        incr failures
        continue
    }
    if {[catch {standalone::log $folder} text]} {
        puts "FAIL  $bench $corner: $text"
        incr failures
        continue
    }
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {[dict exists $measured $bench]} {
        lassign [dict get $measured $bench] figure file
        if {[catch {measure::$figure [file join $folder $file]} values]} {
            puts "FAIL  $bench $corner: $values"
            incr failures
            continue
        }
        set figures [dict merge $figures $values]
    }
    foreach {name corners figure bound} $bounds {
        if {$name ne $bench || [lsearch -exact $corners $corner] < 0} continue
        if {![dict exists $figures $figure]} {
            puts "FAIL  $bench $corner: no figure $figure"
            incr failures
            continue
        }
        set value [dict get $figures $figure]
        lassign $bound relation limit
        set verdict [expr {[expr "$value $relation $limit"] ? "pass" : "FAIL"}]
        if {$verdict eq "FAIL"} { incr failures }
        puts [format "%-5s %-12s %-5s %-16s %12.6g  (%s %s)" \
            $verdict $bench $corner $figure $value $relation $limit]
    }
}

if {$failures == 0} { file delete -force $base }
exit [expr {$failures > 0}]
