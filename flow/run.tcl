# ------------------------------------------------------------------------------
# run.tcl -- frontend through ORFS, timed at slow and fast
# ------------------------------------------------------------------------------

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

proc flow::read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The value that pattern's first group captures, which must occur once unless
# the last of several is asked for. A slack beyond a million ns is OpenSTA's
# word for no path, so it counts as no number.
proc flow::read_number {path pattern what {occurrence only}} {
    set text [read_report $path]
    set values [regexp -all -inline -line -- $pattern $text]
    set found [expr {[llength $values] / 2}]
    if {$found == 0 || ($found > 1 && $occurrence ne "last")} {
        error "$path holds $found values for $what, not one"
    }
    set value [lindex $values end]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %f number] != 1 || abs($number) >= 1e6} {
        error "$path holds no number for $what: '$value'"
    }
    return $number
}

proc flow::read_count {path pattern what {occurrence only}} {
    set value [read_number $path $pattern $what $occurrence]
    if {$value < 0 || $value != round($value)} {
        error "$path holds no count for $what: $value"
    }
    return [expr {round($value)}]
}

# Violations add up what the routed block must be clean of:
#   detailed-route DRC     detailedroute__route__drc_errors in 5_2_route.json
#   antennas after repair  the last detailedroute__antenna__violating__nets in
#                          the same file; check_antennas sets it in the repair
#                          loop and once more after it
#   max slew, capacitance  "max slew|cap|fanout violation count" in
#   and fanout             6_finish.rpt, the final report
proc flow::violations {route_metrics finish_report} {
    set metric {"%s"\s*:\s*([^,\}\s]+)}
    set total [read_count $route_metrics \
        [format $metric detailedroute__route__drc_errors] "DRC violations"]
    incr total [read_count $route_metrics \
        [format $metric detailedroute__antenna__violating__nets] "antenna violations" last]
    foreach kind {slew cap fanout} {
        incr total [read_count $finish_report "^max $kind violation count (\\S+)\\s*\$" \
            "max $kind violations"]
    }
    return $total
}

# Setup and hold slack, from a report whose constraints check_setup found
# complete.
proc flow::slacks {report} {
    set findings [read_count $report {^constraint findings (\S+)\s*$} "constraint findings"]
    if {$findings > 0} {
        error "$report: check_setup has $findings findings on the constraints"
    }
    return [list \
        [read_number $report {^worst slack max (\S+)\s*$} "setup slack"] \
        [read_number $report {^worst slack min (\S+)\s*$} "hold slack"]]
}

proc flow::size {report} {
    set cells [read_count $report {^cells (\S+)\s*$} cells]
    set width [read_number $report {^die (\S+) x \S+ um\s*$} "die width"]
    set height [read_number $report {^die \S+ x (\S+) um\s*$} "die height"]
    return [list $cells $width $height]
}

# "NAME: value" lines of ORFS's print-NAME targets.
proc flow::make_variables {text names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line -- "^$name: (\\S.*)\$" $text -> value]} {
            error "the flow does not say $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# Runs a command with its output in log; on failure, says so and shows the
# log's end.
proc flow::run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-29 end] \n]
        error "[lindex $args 0] failed, see $log: [lindex [split $message \n] 0]"
    }
}

proc flow::main {} {
    variable root
    variable corners

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name names no folder"
        }
    }
    set config [file join $root flow config.mk]
    set make   [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config]

    set names {WORK_HOME RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}
    set printed [exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1]
    set variables [make_variables $printed $names]
    dict with variables {}

    # The work area is emptied first, so it must be the project's own.
    if {[file normalize $WORK_HOME] ne [file join $root build flow]} {
        error "the flow works in $WORK_HOME, not in build/flow of the project"
    }

    # Flow
    file delete -force $WORK_HOME
    file mkdir $WORK_HOME
    set started [clock seconds]
    run_logged [file join $WORK_HOME flow.log] {*}$make

    # Timing, one corner a session
    set slacks [dict create]
    foreach corner $corners {
        set report [file join $WORK_HOME timing_$corner.rpt]
        set ::env(TIMING_ODB)     [file join $RESULTS_DIR 6_final.odb]
        set ::env(TIMING_SPEF)    [file join $RESULTS_DIR 6_final.spef]
        set ::env(TIMING_SDC)     [file join $root flow constraint.sdc]
        set ::env(TIMING_LIBERTY) [set [string toupper $corner]_LIB_FILES]
        set ::env(TIMING_REPORT)  $report
        run_logged [file join $WORK_HOME timing_$corner.log] \
            openroad -exit -no_init -no_splash [file join $root flow timing.tcl]
        dict set slacks $corner [slacks $report]
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    # Figures
    set count [violations [file join $LOG_DIR 5_2_route.json] \
        [file join $REPORTS_DIR 6_finish.rpt]]
    lassign [size [file join $WORK_HOME timing_slow.rpt]] cells width height

    puts [format "# cells = %d, without fill and taps" $cells]
    puts [format "# die = %.1f x %.1f um, %.0f um2" $width $height [expr {$width * $height}]]
    puts [format "# slow = %s" [file tail $SLOW_LIB_FILES]]
    puts [format "# fast = %s" [file tail $FAST_LIB_FILES]]
    puts [format "# run = %.1f min" $minutes]
    puts "violations = $count"
    foreach corner $corners {
        lassign [dict get $slacks $corner] setup hold
        puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
        puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
