# ------------------------------------------------------------------------------
# blocks.tcl -- block benches of the design review, with their bounds
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config  signoff/myscad.toml
set jobs    [expr {[info exists env(BLOCK_JOBS)] ? $env(BLOCK_JOBS) : 2}]
set base    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    blocks.[pid]]
set number  {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "blocks: BLOCK_JOBS must be a whole number of at least 1"
    exit 1
}

# ------------------------------------------------------------------------------
# Runs and bounds
# ------------------------------------------------------------------------------
# bench/case   corners           figure             bound

set bounds {
    frontend    {tt slow fast}    codes_onehot       {== 256}
    frontend    {tt slow fast}    codes_distinct     {== 256}
    frontend    {tt slow fast}    stb_lead_on_ns     {>= 0.2}
    frontend    {tt slow fast}    stb_lag_off_ns     {>= 0.2}
    frontend    {tt slow fast}    nonoverlap_ns      {>= 0.3}
    bias        {tt slow fast}    vbn_shift_uv       {<= 85}
    feedthrough {slow fast}       max_lsb            {<= 0.2}
    string      {slow}            path_90_ns         {<= 18}
    glitch_d7   {slow}            band_127_128_lsb   {<= 0.5}
    glitch_d7   {slow}            band_63_64_lsb     {<= 0.5}
    glitch_d0   {slow}            band_127_128_lsb   {<= 0.5}
    glitch_d0   {slow}            band_63_64_lsb     {<= 0.5}
}

# A case runs a bench at parameters of its deck. The glitch rows make D7 to D4
# or D3 to D0 late together; these make one bit late alone, by 5 ns.
# case        bench      parameters

set cases {
    glitch_d7   glitch     {skew_ns=5 late_mask=128}
    glitch_d0   glitch     {skew_ns=5 late_mask=1}
}

proc bench_of {name} {
    foreach {case bench parameters} $::cases {
        if {$case eq $name} {
            return [list $bench [concat {*}[lmap parameter $parameters {list --at $parameter}]]]
        }
    }
    return [list $name {}]
}

# The whole-DAC runs go first, as they take longest.
set runs {}
foreach bench {glitch_d7 glitch_d0 feedthrough string frontend bias} {
    foreach {name corners figure bound} $bounds {
        if {$name ne $bench} continue
        foreach corner $corners {
            if {[lsearch -exact $runs [list $bench $corner]] < 0} {
                lappend runs [list $bench $corner]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Runs through signoff sim, a few at a time
# ------------------------------------------------------------------------------

proc launch {run} {
    global config base output
    lassign $run name corner
    lassign [bench_of $name] bench settings
    set folder  [file join $base ${name}_$corner]
    set channel [open |[list signoff sim $config $bench --corner $corner {*}$settings \
        --out $folder 2>@1] r]
    fconfigure $channel -blocking 0
    set output($run) ""
    fileevent $channel readable [list collect $channel $run]
}

proc collect {channel run} {
    global output status running
    append output($run) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($run) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    } else {
        set status($run) 0
    }
    incr running -1
    set ::done 1
}

set pending $runs
set running 0
while {[llength $pending] || $running > 0} {
    while {$running < $jobs && [llength $pending]} {
        launch [lindex $pending 0]
        set pending [lrange $pending 1 end]
        incr running
    }
    vwait done
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# signoff sim prints "BENCH CORNER: name=value, name=value" for each run, with
# the parameters set by --at after the corner.

proc figures {bench corner text} {
    global number
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^$bench ${corner}(?: \[^:\]*)?: (.*)\$" $line -> listed]} continue
        if {[llength $found]} {
            error "more than one line of figures"
        }
        set items [split $listed ,]
        foreach item $items {
            set item [string trim $item]
            if {![regexp "^(\[A-Za-z_\]\[A-Za-z_0-9\]*)=($number)\$" $item -> name value]} {
                error "cannot read '$item' in: $line"
            }
            lappend found $name $value
        }
    }
    if {![llength $found]} {
        error "no line of figures"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

set passes   0
set failures 0
foreach run $runs {
    lassign $run bench corner
    set first [lindex [split [string trim $output($run)] \n] 0]
    if {$status($run) ne "0"} {
        puts "FAIL  $bench $corner: signoff sim ended with $status($run): $first"
        incr failures
        continue
    }
    if {[catch {figures [lindex [bench_of $bench] 0] $corner $output($run)} values]} {
        puts "FAIL  $bench $corner: $values"
        incr failures
        continue
    }
    foreach {name corners figure bound} $bounds {
        if {$name ne $bench || [lsearch -exact $corners $corner] < 0} continue
        if {![dict exists $values $figure]} {
            puts "FAIL  $bench $corner: no figure $figure"
            incr failures
            continue
        }
        set value [scan [dict get $values $figure] %g]
        lassign $bound relation limit
        set verdict [expr {[expr "$value $relation $limit"] ? "pass" : "FAIL"}]
        if {$verdict eq "FAIL"} { incr failures } else { incr passes }
        puts [format "%-5s %-12s %-5s %-16s %12.6g  (%s %s)" \
            $verdict $bench $corner $figure $value $relation $limit]
    }
}

# ------------------------------------------------------------------------------
# Frontend RTL against the transistor table
# ------------------------------------------------------------------------------
# The frontend bench writes its one-hot table beside its waveform; the RTL
# must give the same lines for every record, and the table must hold all 256
# codes.

source [file join $root tests frontend_rtl.tcl]

foreach run $runs {
    lassign $run bench corner
    if {$bench ne "frontend" || $status($run) ne "0"} continue
    set table [file join $base ${bench}_$corner spec $bench $corner onehot_table.txt]
    if {[catch {frontend_rtl::compare $table [file join $base rtl_$corner]} result]} {
        puts "FAIL  frontend $corner: RTL comparison: $result"
        incr failures
        continue
    }
    set verdict [expr {[dict get $result matched] == [dict get $result records]
                       && [dict get $result codes] == 256 ? "pass" : "FAIL"}]
    if {$verdict eq "FAIL"} { incr failures } else { incr passes }
    puts [format "%-5s %-12s %-5s %-16s %12s  (all of %d records, 256 codes)" \
        $verdict frontend $corner rtl_matches \
        "[dict get $result matched]/[dict get $result records]" [dict get $result records]]
}

if {$failures == 0} { file delete -force $base }
puts "blocks: $passes passed, $failures failed"
exit [expr {$failures > 0}]
