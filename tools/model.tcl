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
# or reports an error fails the bench.
proc model::ngspice {folder deck log} {
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {
        exec ngspice -b $deck > [file join $folder $log] 2>@1
    } message]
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

# Cascode of each cell in raster order, by its name in the simulated tile. The
# extracted tile is flat, with each cascode's source on the net
# xrR_xuC_casc; the schematic tile nests unit cells xrR.xuC with cascode xmcas.
proc model::cascodes {cells} {
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {(?:^|\n)\.subckt tile .*?\n\.ends} $text tile]} {
        fail "$cells holds no tile"
    }

    set names [dict create]
    foreach {line device row column} [regexp -all -inline -line -nocase \
            {^(x\S+)\s+iout\s+vbc\s+xr(\d)_xu(\d)_casc\s} $tile] {
        if {[dict exists $names $row$column]} {
            fail "two cascodes of cell xr${row}.xu$column in the extracted tile"
        }
        dict set names $row$column [string tolower $device]
    }
    set schematic [regexp -nocase {(?:^|\n)\.subckt unit_cell } $text]
    if {!$schematic && [dict size $names] != 16} {
        fail "the extracted tile shows [dict size $names] cascodes, not 16"
    }

    set probes {}
    for {set cell 0} {$cell < 255} {incr cell} {
        set row    [expr {$cell / 16}]
        set column [expr {$cell % 16}]
        set tile   [expr {$row / 4}][expr {$column / 4}]
        set local  [expr {$row % 4}][expr {$column % 4}]
        if {$schematic} {
            set path "xr[string index $local 0].xu[string index $local 1].xmcas"
        } else {
            set path [dict get $names $local]
        }
        lappend probes "@m.xarray.xt$tile.$path.msky130_fd_pr__nfet_01v8\[id\]"
    }
    return $probes
}

# Code 255 reads every unit at one operating point; each loaded code is an
# operating point of its own, from the same draw.
proc model::control {probes codes} {
    set lines [list .control op "let cell    = vector(255)" "let current = vector(255)"]
    set cell 0
    foreach probe $probes {
        lappend lines "let current\[$cell\] = $probe"
        incr cell
    }
    lappend lines \
        "setscale current cell" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=10" \
        "wrdata units.txt current" \
        "let held_total = i(vsense)" \
        "echo \"held_total \$&held_total\"" \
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
# Parameter file
# ------------------------------------------------------------------------------

proc model::write_parameters {path entries units} {
    set channel [open $path w]
    puts $channel "# model parameters, written by tools/model.tcl from this run's simulations"
    foreach {name value} $entries {
        puts $channel [format "%-12s %s" $name $value]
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

    # unit currents and loaded codes, one draw
    set codes [function_codes]
    set deck [file join $folder static.sp]
    write_deck $deck "unit currents and loaded codes" [list \
        $header $cells [file join $spice array.spice] \
        [file join $benches stimulus static_code.inc] \
        [file join $benches model_static.inc]] \
        [control [cascodes $cells] $codes]
    cd $folder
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
    set total [dict get [printed $text {held_total}] held_total]
    set offset [expr {$total - [tcl::mathop::+ {*}$units]}]
    set transistor_output [loaded_codes $text $codes]

    # strobe, string and cell timing
    set deck [file join $folder delay.sp]
    write_deck $deck "strobe, string and cell timing" [list \
        $header $cells [file join $spice array.spice] [file join $spice dac.spice] \
        [file join $benches fixture.inc] [file join $benches stimulus settle.inc] \
        [file join $benches model_delay.inc]]
    set text [ngspice $folder $deck delay.log]
    set delays [dict create]
    dict for {name seconds} [printed $text {strobe release string up_10_90 down_10_90}] {
        dict set delays ${name}_ns [expr {$seconds * 1e9}]
    }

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

    # parameters
    set parameters [file join $folder model.params]
    write_parameters $parameters [list \
        corner      $corner \
        seed        $seed \
        avdd_v      $avdd \
        load_ohm    $load_ohm \
        load_pf     $load_pf \
        offset_a    [format %.9e $offset] \
        strobe_ns   [format %.4f [dict get $delays strobe_ns]] \
        release_ns  [format %.4f [dict get $delays release_ns]] \
        string_ns   [format %.4f [dict get $delays string_ns]] \
        cell_on_ns  [format %.4f [dict get $delays cell_on_ns]] \
        cell_off_ns [format %.4f [dict get $delays cell_off_ns]]] $units

    # model transfer and sine record
    icarus $folder model_transfer [list +params=$parameters +out=[file join $folder transfer.txt]]
    set model_output [linearity::read_pairs [file join $folder transfer.txt] 256]
    icarus $folder model_sine [list +params=$parameters +out=[file join $folder sine.txt] \
        +samples=$sine_samples +cycles=$sine_cycles]
    set samples [linearity::read_pairs [file join $folder sine.txt] $sine_samples]

    # figures
    set errors [linearity::endpoint $model_output]
    set figures [list \
        dnl_lsb        [dict get $errors dnl] \
        inl_lsb        [dict get $errors inl] \
        agreement_lsb  [linearity::agreement $model_output $transistor_output] \
        sfdr_dbc       [linearity::sfdr $samples $sine_cycles] \
        strobe_ns      [dict get $delays strobe_ns] \
        string_ns      [dict get $delays string_ns] \
        cell_on_ns     [dict get $delays cell_on_ns] \
        cell_off_ns    [dict get $delays cell_off_ns]]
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
