# ------------------------------------------------------------------------------
# standalone.tcl -- runs a bench deck outside the sign-off
# ------------------------------------------------------------------------------
# For the project's own studies and tests. The deck is copied into a folder of
# its own with its includes made absolute, the corner's library section, supply
# and temperature lines replaced, and is run by ngspice on one thread.

namespace eval standalone {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit  [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined sky130.lib.spice]

    # corner      section  vdd   dvdd  temp
    variable corners {
        tt          tt       1.8   1.8   27
        slow        ss       1.62  1.62  -20
        fast        ff       1.98  1.98  85
    }
}

# ------------------------------------------------------------------------------
# Deck copy
# ------------------------------------------------------------------------------
# edits: list of {pattern replacement} applied line by line with regsub -line.

proc standalone::prepare {bench corner folder {edits {}} {tail {}}} {
    variable root
    variable kit
    variable corners

    set found 0
    foreach {name section vdd dvdd temp} $corners {
        if {$name eq $corner} { set found 1; break }
    }
    if {!$found} { error "unknown corner $corner" }

    set source [open [file join $root benches $bench.sp]]
    set deck [read $source]
    close $source

    regsub -all -line {^\.temp .*$} $deck "" deck
    foreach {pattern replacement} [list \
            {^\.lib .*$}          ".lib \"$kit\" $section" \
            {^\.param vdd=.*$}    ".param vdd=$vdd dvdd=$dvdd\n.temp $temp"] {
        if {[regsub -all -line $pattern $deck $replacement deck] != 1} {
            error "benches/$bench.sp needs one line matching $pattern"
        }
    }
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $deck $replacement deck] == 0} {
            error "no line matches $pattern in benches/$bench.sp"
        }
    }
    regsub -all {"\.\./} $deck "\"$root/" deck
    regsub -all {"(fixture\.inc|stimulus/)} $deck "\"$root/benches/\\1" deck
    if {$tail ne ""} {
        regsub {\n\.endc} $deck "\n$tail\n.endc" deck
    }

    file mkdir $folder
    set out [open [file join $folder $bench.sp] w]
    puts -nonewline $out $deck
    close $out

    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ngbehavior=hsa"
    puts $out "set ng_nomodcheck"
    close $out
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc standalone::command {bench folder} {
    return "cd '$folder' && SPICE_USERINIT_DIR='$folder' OMP_NUM_THREADS=1 ngspice -b $bench.sp > run.log 2>&1"
}

proc standalone::log {folder} {
    set log [open [file join $folder run.log]]
    set text [read $log]
    close $log
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        error "ngspice reported in $folder: $line"
    }
    return $text
}

proc standalone::run {bench folder} {
    if {[catch {exec sh -c [command $bench $folder]} message]} {
        error "ngspice failed on $bench in $folder: $message"
    }
    return [log $folder]
}
