# ------------------------------------------------------------------------------
# dsr_quiet.tcl -- dsr deck with a 0 V sine reads no ripple
# ------------------------------------------------------------------------------
# Runs benches/dsr.sp at the typical corner with the DVDD sine set to 0 V and
# fails unless the ripple reads 0.05 LSB or less: what is left is the
# simulator's own noise floor at the deck's tolerance.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools standalone.tcl]
source [file join $root tools measure.tcl]

set limit  0.05
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    dsr_quiet.[pid]]

if {[catch {
    standalone::prepare dsr tt $folder {{^\.param ripple_amplitude=.*$} {.param ripple_amplitude=0}}
    standalone::run dsr $folder
    set figures [measure::dsr [file join $folder dsr.txt] 20]
} message]} {
    puts stderr "dsr_quiet: $message"
    exit 1
}

set ripple [dict get $figures ripple_lsb]
puts "dsr with a 0 V sine at tt: ripple_lsb = $ripple (limit $limit)"
file delete -force $folder
if {!($ripple <= $limit)} {
    puts stderr "dsr_quiet: $ripple LSB exceeds $limit LSB"
    exit 1
}
