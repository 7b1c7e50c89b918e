# ------------------------------------------------------------------------------
# netlist.tcl -- line wrapping shared by the netlist typers
# ------------------------------------------------------------------------------

proc wrapped {words} {
    set lines {}
    set line "+"
    foreach word $words {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines \n]
}
