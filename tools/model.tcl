# ------------------------------------------------------------------------------
# model.tcl -- model bench: transistor figures, model run, linearity
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools linearity.tcl]

namespace eval model {
    variable load_ohm     250
    variable load_pf      3.0
    variable sine_samples 4096
    variable sine_cycles  205
    variable step_lead_ns 22.0
    variable cpu_seconds  {}
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} $message
}

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# deck around a body: the corner's header, the configured cells and the levels
# above them
# The control section stands in the deck itself: in an included file the
# kit's HSPICE mode reads "$" as the start of a comment.
proc model::write_deck {path title includes {control ""}} {
    set channel [open $path w]
    puts $channel "MYSCAD model bench -- $title"
    puts $channel ""
    foreach include $includes {
        puts $channel ".include \"$include\""
    }
    puts -nonewline $channel $control
    puts $channel ".end"
    close $channel
}

# One ngspice run in the run folder, on one thread. A run that exits non-zero
# or reports an error fails the bench. Its CPU seconds are kept by log name.
proc model::ngspice {folder deck log} {
    variable cpu_seconds
    set ::env(OMP_NUM_THREADS) 1
    set before [child_seconds]
    set status [catch {
        exec ngspice -b $deck > [file join $folder $log] 2>@1
    } message]
    dict set cpu_seconds $log [expr {[child_seconds] - $before}]
    set channel [open [file join $folder $log] r]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        fail "ngspice failed on $deck (see $log): $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|cannot alter|measure .* failed|failed to converge|timestep too small} $line]} {
            fail "ngspice on $deck: [string trim $line]"
        }
    }
    return $text
}

# user and system CPU seconds of the finished children of this process
proc model::child_seconds {} {
    variable clock_ticks
    if {![info exists clock_ticks]} {
        set clock_ticks 100
        catch {set clock_ticks [exec getconf CLK_TCK]}
    }
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($clock_ticks)}]
}

# lines "name value" of a control section, or "name = value" of a measure
proc model::printed {text names} {
    set values [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line \
            "^\[ \t\]*$name\[ \t\]*=?\[ \t\]*($::measure::number_pattern)(?:\[ \t\].*)?\$" $text]
        if {[llength $lines] != 2} {
            fail "the run printed [expr {[llength $lines] / 2}] numbers for $name, not one"
        }
        dict set values $name [scan [lindex $lines 1] %g]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Static runs
# ------------------------------------------------------------------------------

# One device of each cell in raster order, by its name in the simulated tile.
# The extracted tile is flat, with the cell's inner nets named xrR_xuC_NET; the
# schematic tile nests unit cells xrR.xuC. The pattern matches the device's
# line in the extracted tile and captures its name, row and column.
proc model::cell_devices {cells pattern schematic_name kind} {
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {(?:^|\n)\.subckt tile .*?\n\.ends} $text tile]} {
        fail "$cells holds no tile"
    }

    set names [dict create]
    foreach {line device row column} [regexp -all -inline -line -nocase $pattern $tile] {
        if {[dict exists $names $row$column]} {
            fail "two $kind of cell xr${row}.xu$column in the extracted tile"
        }
        dict set names $row$column [string tolower $device]
    }
    set schematic [regexp -nocase {(?:^|\n)\.subckt unit_cell } $text]
    if {!$schematic && [dict size $names] != 16} {
        fail "the extracted tile shows [dict size $names] $kind, not 16"
    }

    set probes {}
    for {set cell 0} {$cell < 255} {incr cell} {
        set row    [expr {$cell / 16}]
        set column [expr {$cell % 16}]
        set tile   [expr {$row / 4}][expr {$column / 4}]
        set local  [expr {$row % 4}][expr {$column % 4}]
        if {$schematic} {
            set path "xr[string index $local 0].xu[string index $local 1].$schematic_name"
        } else {
            set path [dict get $names $local]
        }
        lappend probes "@m.xarray.xt$tile.$path.msky130_fd_pr__nfet_01v8"
    }
    return $probes
}

# output cascode of each cell, whose drain current is the unit's
proc model::cascodes {cells} {
    lmap device [cell_devices $cells {^(x\S+)\s+iout\s+vbc\s+xr(\d)_xu(\d)_casc\s} xmcas cascodes] {
        string cat $device {[id]}
    }
}

# current source of each cell, on VBN
proc model::sources {cells} {
    cell_devices $cells {^(x\S+)\s+xr(\d)_xu(\d)_source\s+vbn\s+vss\s} xmcs sources
}

# Code 255 reads every unit at one operating point, with the sources' gm over
# their drain current for the units' change with VBN; each loaded code is an
# operating point of its own, from the same draw.
proc model::control {probes sources codes} {
    set lines [list .control op \
        "let cell    = vector(255)" \
        "let current = vector(255)"]
    set cell 0
    foreach probe $probes {
        lappend lines "let current\[$cell\] = $probe"
        incr cell
    }
    lappend lines "let source_gm = 0" "let source_id = 0"
    foreach source $sources {
        lappend lines \
            "let source_gm = source_gm + $source\[gm\]" \
            "let source_id = source_id + $source\[id\]"
    }
    lappend lines \
        "setscale current cell" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=10" \
        "wrdata units.txt current" \
        "let held_total = i(vsense)" \
        "let unit_gm = source_gm / source_id" \
        "echo \"held_total \$&held_total\"" \
        "echo \"unit_gm_per_v \$&unit_gm\"" \
        "alter rhold 1e12" \
        "foreach code $codes" \
        "  alter vcode dc = \$code" \
        "  op" \
        "  let output = v(iout)" \
        "  echo \"loaded \$code \$&output\"" \
        "end" \
        "rusage all" \
        ".endc"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Step run
# ------------------------------------------------------------------------------

# The step's initial solution lists every node; the bias's own nodes, IREF,
# VBN and VBC, renamed from the top's instance to the static bench's, start each
# operating point search of the static run, which then needs no gmin steps.
# Only the bias's top-level nodes are set, since each nodeset slows every
# matrix load and the nodes inside its mirror stacks follow from VBN.
proc model::bias_nodesets {text} {
    if {![regexp {Initial Transient Solution.*?\n(.*?)\n[^\n]*#branch} $text -> table]} {
        fail "the step printed no initial solution"
    }
    set nodesets {}
    foreach {line node value} [regexp -all -inline -line \
            "^(xdac\\.xbias\\.\[^.\[:space:\]\]+|xdac\\.vbn|xdac\\.vbc|iref)\[ \t\]+($::measure::number_pattern)\[ \t\]*\$" $table] {
        lappend nodesets "v([regsub {^xdac\.} $node {}])=[scan $value %g]"
    }
    foreach node {vbn vbc} {
        if {[lsearch -glob $nodesets "v($node)=*"] < 0} {
            fail "the step's initial solution holds no $node"
        }
    }
    set lines {}
    foreach {first second third fourth} $nodesets {
        lappend lines "+ [string trim [join [list $first $second $third $fourth]]]"
    }
    return ".nodeset\n[join $lines \n]\n"
}

# The step's thresholds come from the supplies at time 0: half of DVDD on the
# logic, and 10% and 90% of the 255 mV full-scale drop at IOUT.
proc model::step_control {stop_ns} {
    set half  {$&half}
    set tenth {$&tenth}
    set upper {$&upper}
    set lower {$&lower}
    set lines [list .control \
        "tran 1n ${stop_ns}n" \
        "let logic  = v(dvdd)" \
        "let analog = v(avdd)" \
        "let half   = 0.5 * logic\[0\]" \
        "let tenth  = 0.1 * logic\[0\]" \
        "let upper  = analog\[0\] - 0.1 * 0.255" \
        "let lower  = analog\[0\] - 0.9 * 0.255" \
        "meas tran strobe trig v(clk) val=$half rise=1 td=70n targ v(xdac.stb) val=$half rise=1 td=70n" \
        "meas tran release trig v(clk) val=$half fall=1 td=90n targ v(xdac.stb) val=$half fall=1 td=90n" \
        "meas tran string trig v(d7) val=$half rise=1 targ v(xdac.xarray.xt33.xr3_node2) val=$tenth fall=1" \
        "meas tran up_10_90 trig v(iout) val=$upper fall=1 targ v(iout) val=$lower fall=1" \
        "meas tran down_10_90 trig v(iout) val=$lower rise=1 targ v(iout) val=$upper rise=1" \
        "let clk   = v(clk)" \
        "let rst_n = v(rst_n)"]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "let d$bit    = v(d$bit)"
    }
    lappend lines \
        "let iout  = i(vsense)" \
        "let vbn   = v(xdac.vbn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "wrdata step.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout vbn" \
        "rusage all" \
        ".endc"
    return "[join $lines \n]\n"
}

# "loaded CODE VOLTS" once for each code
proc model::loaded_codes {text codes} {
    set outputs [dict create]
    foreach {line code value} [regexp -all -inline -line \
            "^loaded\[ \t\]+(\\d+)\[ \t\]+($::measure::number_pattern)\[ \t\]*\$" $text] {
        if {[dict exists $outputs $code]} {
            fail "the static run printed code $code twice"
        }
        dict set outputs $code [scan $value %g]
    }
    foreach code $codes {
        if {![dict exists $outputs $code]} {
            fail "the static run printed no output at code $code"
        }
    }
    if {[dict size $outputs] != [llength $codes]} {
        fail "the static run printed [dict size $outputs] codes, not [llength $codes]"
    }
    return $outputs
}

# ------------------------------------------------------------------------------
# Bias during the step
# ------------------------------------------------------------------------------
# VBN is read against its level at the end of each step's period, as pairs of
# seconds from the rising edge and volts.

proc model::bias_departures {path} {
    set wave    [measure::load $path [concat $::measure::common_columns vbn]]
    set times   [dict get $wave time]
    set bias    [dict get $wave vbn]
    set periods [measure::periods $wave]
    set runs    [measure::runs $periods]

    set departures [dict create]
    foreach {name old new} {on 0 255 off 255 0} {
        lassign [measure::transition $runs $old $new] old_run run
        set edge  [dict get [lindex $periods [dict get $run first]] start]
        set stop  [dict get [lindex $periods [dict get $run last]] strobe]
        set final [measure::value_at $times $bias $stop]
        dict set departures $name [lmap point [measure::window $times $bias $edge $stop] {
            list [expr {[lindex $point 0] - $edge}] [expr {[lindex $point 1] - $final}]
        }]
    }
    return $departures
}

# index of the largest departure
proc model::bias_extreme {departures} {
    set extreme 0.0
    set found   -1
    set index   0
    foreach point $departures {
        set value [lindex $point 1]
        if {abs($value) > abs($extreme)} {
            set extreme $value
            set found   $index
        }
        incr index
    }
    if {$found < 0} {
        fail "VBN does not move during the step"
    }
    return $found
}

# The recovery is fitted as a straight line through the logarithm of the
# departure, from 30% down to 3% of the largest departure once that has
# passed: the output's 0.5 LSB band falls in that range. Its amplitude is the
# line's value at the instant, where the model applies the whole kick.
proc model::bias_recovery {departures instant} {
    set found   [bias_extreme $departures]
    set extreme [lindex $departures $found 1]
    set sign    [expr {$extreme < 0 ? -1.0 : 1.0}]
    set upper   [expr {0.3 * abs($extreme)}]
    set lower   [expr {0.03 * abs($extreme)}]

    set times {}
    set logs  {}
    foreach point [lrange $departures $found+1 end] {
        lassign $point t value
        set size [expr {$sign * $value}]
        if {$size < $lower} {
            break
        }
        if {$size <= $upper} {
            lappend times $t
            lappend logs  [expr {log($size)}]
        }
    }
    set count [llength $times]
    if {$count < 3} {
        fail "VBN's recovery gives $count points from 30% to 3% of its departure, fewer than 3"
    }

    # least squares
    set mean_t   [expr {[tcl::mathop::+ {*}$times] / $count}]
    set mean_log [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set covariance 0.0
    set variance   0.0
    foreach t $times value $logs {
        set covariance [expr {$covariance + ($t - $mean_t) * ($value - $mean_log)}]
        set variance   [expr {$variance + ($t - $mean_t) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {!($slope < 0)} {
        fail "VBN does not recover after its departure"
    }
    return [dict create \
        extreme   $extreme \
        tau       [expr {-1.0 / $slope}] \
        amplitude [expr {$sign * exp($mean_log + $slope * ($instant - $mean_t))}] \
        points    $count]
}

# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

# nanoseconds from each full-scale step's edge to the output's first crossing
# of the given fraction of the step
proc model::step_starts {path fraction} {
    set recorded [measure::code_steps $path]
    dict with recorded {}

    set starts {}
    foreach {name old new} {up 0 255 down 255 0} {
        lassign [measure::transition $runs $old $new] old_run run
        set edge   [dict get [lindex $periods [dict get $run first]] start]
        set stop   [dict get [lindex $periods [dict get $run last]] strobe]
        set from   [measure::settled $periods $old_run]
        set to     [measure::settled $periods $run]
        set points [measure::window $times $current $edge $stop]
        set cross  [measure::half_step $points $from [expr {$from + 2.0 * $fraction * ($to - $from)}]]
        lappend starts $name [expr {($cross - $edge) * 1e9}]
    }
    return $starts
}

# The cells switch when the strobe crosses their store's threshold, which
# differs by direction and lies before the strobe's midpoint on 255 to 0. The
# model's strobe therefore opens at the earlier of the two instants and the
# other direction waits the difference; each instant puts the model's own
# response, with VBN still, at 10% of the step when the transistors' is.
proc model::switching {strobe_ns transistor_starts model_starts} {
    set shift_on  [expr {[dict get $transistor_starts up] - [dict get $model_starts up]}]
    set shift_off [expr {[dict get $transistor_starts down] - [dict get $model_starts down]}]
    set earliest  [expr {max(min($shift_on, $shift_off), -$strobe_ns)}]
    return [dict create \
        strobe_ns    [expr {$strobe_ns + $earliest}] \
        on_delay_ns  [expr {$shift_on - $earliest}] \
        off_delay_ns [expr {$shift_off - $earliest}] \
        on_ns        [expr {$strobe_ns + $shift_on}] \
        off_ns       [expr {$strobe_ns + $shift_off}]]
}

# largest difference between model and transistors over both directions
proc model::step_errors {transistor model} {
    set delay  0.0
    set settle 0.0
    foreach direction {up down} {
        foreach name [list delay_${direction}_ns ${direction}_ns] {
            foreach figures [list $transistor $model] {
                if {![dict exists $figures $name]} {
                    fail "the step gives no $name"
                }
            }
        }
        set delay  [expr {max($delay, abs([dict get $model delay_${direction}_ns]
                                         - [dict get $transistor delay_${direction}_ns]))}]
        set settle [expr {max($settle, abs([dict get $model ${direction}_ns]
                                          - [dict get $transistor ${direction}_ns]))}]
    }
    return [list step_delay_error_ns $delay step_settle_error_ns $settle]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

proc model::write_parameters {path entries units} {
    set channel [open $path w]
    puts $channel "# model parameters, written by tools/model.tcl from this run's simulations"
    foreach {name value} $entries {
        puts $channel [format "%-13s %s" $name $value]
    }
    set index 0
    foreach unit $units {
        puts $channel [format "unit %-7d %.9e" $index $unit]
        incr index
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc model::icarus {folder name arguments} {
    variable ::root
    set binary [file join $folder $name.vvp]
    if {[catch {
        exec iverilog -g2012 -I [file join $root tb] -o $binary \
            [file join $root rtl frontend.sv] \
            [file join $root model dac_model.sv] \
            [file join $root tb $name.sv] 2>@1
    } message]} {
        fail "iverilog failed on tb/$name.sv: $message"
    }
    if {[catch {
        exec vvp -n $binary {*}$arguments > [file join $folder $name.log] 2>@1
    } message]} {
        fail "the model run $name failed (see $name.log): $message"
    }
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc model::function_codes {} {
    variable ::root
    set path [file join $root benches stimulus function.inc]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* codes: ([0-9 ]+)$} $text -> codes] || [llength $codes] != 16} {
        fail "$path lists no 16 codes"
    }
    return $codes
}

proc model::main {} {
    variable ::root
    variable load_ohm
    variable load_pf
    variable sine_samples
    variable sine_cycles
    variable step_lead_ns
    variable cpu_seconds

    set header  [setting SIGNOFF_HEADER]
    set cells   [setting SIGNOFF_NETLIST]
    set folder  [setting SIGNOFF_DIR]
    set corner  [setting SIGNOFF_CORNER]
    set avdd    [setting SIGNOFF_VDD]
    set seed    0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    set spice   [file join $root spice]
    set benches [file join $root benches]

    set codes [function_codes]

    # full-scale step: strobe, string and cell timing, VBN and the output,
    # with the bias's operating point for the static run
    set deck [file join $folder step.sp]
    write_deck $deck "full-scale step" [list \
        $header $cells [file join $spice array.spice] [file join $spice dac.spice] \
        [file join $benches fixture.inc] [file join $benches model_delay.inc]] \
        [step_control 175]
    cd $folder
    set step_text [ngspice $folder $deck step.log]
    set delays [dict create]
    dict for {name seconds} [printed $step_text {strobe release string up_10_90 down_10_90}] {
        dict set delays ${name}_ns [expr {$seconds * 1e9}]
    }
    set transistor_step [measure::settle [file join $folder step.txt]]

    # unit currents, loaded codes and the units' change with VBN, one draw
    set deck [file join $folder static.sp]
    write_deck $deck "unit currents and loaded codes" [list \
        $header $cells [file join $spice array.spice] \
        [file join $benches stimulus static_code.inc] \
        [file join $benches model_static.inc]] \
        "[bias_nodesets $step_text][control [cascodes $cells] [sources $cells] $codes]"
    set text [ngspice $folder $deck static.log]

    set held [measure::load [file join $folder units.txt] {current} cell]
    measure::consecutive units.txt [dict get $held cell] 255 cell
    set units [dict get $held current]
    set index 0
    foreach unit $units {
        if {!($unit > 0)} {
            fail "unit $index adds no current to the output"
        }
        incr index
    }
    set static [printed $text {held_total unit_gm_per_v}]
    set offset [expr {[dict get $static held_total] - [tcl::mathop::+ {*}$units]}]
    set unit_gm [dict get $static unit_gm_per_v]
    if {!($unit_gm > 0)} {
        fail "the units' change with VBN of $unit_gm per volt is not positive"
    }
    set transistor_output [loaded_codes $text $codes]

    # The load pole is the model's own, so the cell's time constant is what
    # remains of the 10% to 90% time of the step once the pole is taken out.
    set pole_ns [expr {$load_ohm * $load_pf * 1e-3}]
    foreach {name step} {cell_on_ns up_10_90_ns cell_off_ns down_10_90_ns} {
        set total [expr {[dict get $delays $step] / log(9.0)}]
        dict set delays $name [expr {sqrt(max($total ** 2 - $pole_ns ** 2, (0.1 * $pole_ns) ** 2))}]
    }
    foreach name {strobe_ns release_ns string_ns} {
        if {!([dict get $delays $name] > 0)} {
            fail "$name of [dict get $delays $name] is not a delay"
        }
    }

    # parameter file of this run
    set parameters [file join $folder model.params]
    set entries [dict create \
        corner        $corner \
        seed          $seed \
        avdd_v        $avdd \
        load_ohm      $load_ohm \
        load_pf       $load_pf \
        offset_a      [format %.9e $offset] \
        strobe_ns     [format %.4f [dict get $delays strobe_ns]] \
        release_ns    [format %.4f [dict get $delays release_ns]] \
        string_ns     [format %.4f [dict get $delays string_ns]] \
        cell_on_ns    [format %.4f [dict get $delays cell_on_ns]] \
        cell_off_ns   [format %.4f [dict get $delays cell_off_ns]] \
        on_delay_ns   0 \
        off_delay_ns  0 \
        vbn_on_v      0 \
        vbn_off_v     0 \
        vbn_tau_ns    1 \
        unit_gm_per_v [format %.4f $unit_gm]]

    # switching instants, from the model's own step with VBN still; its time
    # constant is then a placeholder
    set still [file join $folder model_still.params]
    write_parameters $still $entries $units
    icarus $folder model_step [list +params=$still +wave=[file join $folder model_still.txt] \
        +from=0 +to=255 +lead_ns=$step_lead_ns]
    set transistor_starts [step_starts [file join $folder step.txt] 0.1]
    set switching [switching [dict get $delays strobe_ns] $transistor_starts \
        [step_starts [file join $folder model_still.txt] 0.1]]

    # VBN's kick when the cells turn on and its recovery; on 255 to 0 no unit
    # stays on to carry the kick, so its peak stands for it.
    set departures [bias_departures [file join $folder step.txt]]
    set recovery [bias_recovery [dict get $departures on] [expr {[dict get $switching on_ns] * 1e-9}]]
    set off_departure [dict get $departures off]
    set vbn_off [lindex $off_departure [bias_extreme $off_departure] 1]

    dict set entries strobe_ns     [format %.4f [dict get $switching strobe_ns]]
    dict set entries on_delay_ns   [format %.4f [dict get $switching on_delay_ns]]
    dict set entries off_delay_ns  [format %.4f [dict get $switching off_delay_ns]]
    dict set entries vbn_on_v      [format %.6e [dict get $recovery amplitude]]
    dict set entries vbn_off_v     [format %.6e $vbn_off]
    dict set entries vbn_tau_ns    [format %.4f [expr {[dict get $recovery tau] * 1e9}]]
    write_parameters $parameters $entries $units

    # model transfer, sine record and step
    icarus $folder model_transfer [list +params=$parameters +out=[file join $folder transfer.txt]]
    set model_output [linearity::read_pairs [file join $folder transfer.txt] 256]
    icarus $folder model_sine [list +params=$parameters +out=[file join $folder sine.txt] \
        +samples=$sine_samples +cycles=$sine_cycles]
    set samples [linearity::read_pairs [file join $folder sine.txt] $sine_samples]
    icarus $folder model_step [list +params=$parameters +wave=[file join $folder model_step.txt] \
        +from=0 +to=255 +lead_ns=$step_lead_ns]
    set model_step [measure::settle [file join $folder model_step.txt]]

    # figures
    set errors [linearity::endpoint $model_output]
    set figures [list \
        dnl_lsb              [dict get $errors dnl] \
        inl_lsb              [dict get $errors inl] \
        agreement_lsb        [linearity::agreement $model_output $transistor_output] \
        sfdr_dbc             [linearity::sfdr $samples $sine_cycles] \
        {*}[step_errors $transistor_step $model_step] \
        step_up_delay_ns     [dict get $transistor_step delay_up_ns] \
        step_up_settle_ns    [dict get $transistor_step up_ns] \
        step_down_delay_ns   [dict get $transistor_step delay_down_ns] \
        step_down_settle_ns  [dict get $transistor_step down_ns] \
        model_up_delay_ns    [dict get $model_step delay_up_ns] \
        model_up_settle_ns   [dict get $model_step up_ns] \
        model_down_delay_ns  [dict get $model_step delay_down_ns] \
        model_down_settle_ns [dict get $model_step down_ns] \
        vbn_dip_mv           [expr {[dict get $recovery extreme] * 1e3}] \
        vbn_kick_mv          [expr {[dict get $recovery amplitude] * 1e3}] \
        vbn_tau_ns           [expr {[dict get $recovery tau] * 1e9}] \
        unit_gm_per_v        $unit_gm \
        strobe_ns            [dict get $delays strobe_ns] \
        switch_on_ns         [dict get $switching on_ns] \
        switch_off_ns        [dict get $switching off_ns] \
        string_ns            [dict get $delays string_ns] \
        cell_on_ns           [dict get $delays cell_on_ns] \
        cell_off_ns          [dict get $delays cell_off_ns] \
        static_cpu_s         [dict get $cpu_seconds static.log] \
        step_cpu_s           [dict get $cpu_seconds step.log]]
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
    exit 0
}
