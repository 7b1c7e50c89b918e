# ------------------------------------------------------------------------------
# frontend_rtl.tcl -- RTL one-hot lines against the frontend bench's table
# ------------------------------------------------------------------------------

namespace eval frontend_rtl {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc frontend_rtl::fail {message} {
    return -code error -errorcode {FRONTEND_RTL} $message
}

proc frontend_rtl::read_table {path} {
    if {![file isfile $path]} {
        fail "no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set table {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(\d+) (-|\d+(?:,\d+)*) (-|\d+(?:,\d+)*)$} $line -> code columns rows]
                || $code > 255} {
            fail "$path: line $number does not parse"
        }
        lappend table [list $code $columns $rows]
    }
    if {[llength $table] == 0} {
        fail "$path is empty"
    }
    return $table
}

# Runs the RTL through the table's codes in its order and counts the records
# whose column and row lines agree.
proc frontend_rtl::compare {path folder} {
    variable root
    set table [read_table $path]

    file mkdir $folder
    set codes [file join $folder codes.txt]
    set channel [open $codes w]
    foreach entry $table { puts $channel [lindex $entry 0] }
    close $channel

    set image [file join $folder frontend_table.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl frontend.sv] \
        [file join $root tb frontend_table.sv] 2>@1
    set output [exec vvp -n $image +codes=$codes]
    set rtl [regexp -all -inline -line {^\d+ \S+ \S+$} $output]
    if {[llength $rtl] != [llength $table]} {
        fail "the RTL gave [llength $rtl] records for [llength $table] codes"
    }

    set matched 0
    set codes [dict create]
    foreach entry $table line $rtl {
        dict set codes [lindex $entry 0] 1
        if {[join $entry " "] eq $line} {
            incr matched
        }
    }
    return [list records [llength $table] matched $matched codes [dict size $codes]]
}
