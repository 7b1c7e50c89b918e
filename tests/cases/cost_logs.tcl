# ------------------------------------------------------------------------------
# cost_logs.tcl -- ngspice statistics blocks for the cost tests
# ------------------------------------------------------------------------------

namespace eval cost_logs {}

# one rusage all block, in ngspice 45's words and order
proc cost_logs::block {elapsed loading expansion parsing analysis} {
    return [join [list \
        "Total elapsed time (seconds) = $elapsed " \
        "Total DRAM available = 24101.312 MB." \
        "Netlist loading time = $loading" \
        "Subckt and Param expansion time = $expansion" \
        "Netlist parsing time = $parsing" \
        "Transient timepoints = 1307" \
        "Total analysis time (seconds) = $analysis" \
        "Matrix load time = 94.5546"] \n]
}

proc cost_logs::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}
