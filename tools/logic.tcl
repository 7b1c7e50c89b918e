# ------------------------------------------------------------------------------
# logic.tcl -- logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
# tclsh tools/logic.tcl [FOLDER] prints failures and unknown_outputs; FOLDER
# defaults to build/logic. The reset test's wrong levels count as failures.

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build logic]}]]
set params [file join $root tests cases model.params]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

# Runs a command with its output into log; stops with the log's end on failure.
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        stop "[file tail [lindex $args 0]] failed: $message\n[join [lrange $lines end-9 end] \n]"
    }
}

proc bench {name sources args} {
    global root folder
    set image [file join $folder $name.vvp]
    set sources [lmap source $sources { file join $root $source }]
    run [file join $folder $name.compile.log] iverilog -g2012 -I [file join $root tb] -o $image {*}$sources
    run [file join $folder $name.log] vvp -n $image {*}$args
    set channel [open [file join $folder $name.log]]
    set text [read $channel]
    close $channel
    return $text
}

# The one line "name = N" of a log
proc figure {text bench name} {
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        stop "$bench printed [llength $lines] lines '$name = ...', expected one"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
        stop "$bench printed '[lindex $lines 0]', not a count"
    }
    return $value
}

file mkdir $folder

set logic [bench logic_bench {rtl/frontend.sv model/dac_model.sv tb/logic_bench.sv} +params=$params]
set reset [bench reset_test {rtl/frontend.sv tb/reset_test.sv}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set failures [expr {[figure $logic logic_bench failures] + [figure $reset reset_test failures]}]
set unknown  [figure $reset reset_test unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
