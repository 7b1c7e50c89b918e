# ------------------------------------------------------------------------------
# dsr_quiet.tcl -- dsr deck with a 0 V sine reads no ripple
# ------------------------------------------------------------------------------
# What is left with the sine at 0 V is the simulator's own noise floor at the
# deck's tolerance; more than 0.05 LSB fails.

set root   [file normalize [file join [file dirname [info script]] ..]]
set limit  0.05
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    dsr_quiet.[pid]]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
cd $root

if {[catch {
    exec signoff sim signoff/myscad.toml dsr --corner tt --at ripple_amplitude=0 \
        --out $folder 2>@1
} output]} {
    puts stderr "dsr_quiet: signoff sim failed: $output"
    exit 1
}

# one line "dsr tt ripple_amplitude=0.0: name=value, ..."
set lines [lsearch -all -inline -regexp [split $output \n] {^dsr tt ripple_amplitude=[^:]*: }]
if {[llength $lines] != 1
        || ![regexp "(?:: |, )ripple_lsb=($number)(?:,|\$)" [lindex $lines 0] -> ripple]} {
    puts stderr "dsr_quiet: no ripple_lsb figure in: $output"
    exit 1
}

set ripple [scan $ripple %g]
puts "dsr with a 0 V sine at tt: ripple_lsb = $ripple (limit $limit)"
if {!($ripple <= $limit)} {
    puts stderr "dsr_quiet: $ripple LSB exceeds $limit LSB"
    exit 1
}
file delete -force $folder
