# ------------------------------------------------------------------------------
# constraint.sdc -- frontend pin timing at 20 MHz
# ------------------------------------------------------------------------------

current_design frontend

set period       50.0
set pin_setup     22.0
set pin_hold      1.0
set string_budget 18.0
set line_lag      0.2

# pF
set column_load     0.150
set column_bar_load 0.060
set row_load        0.040
set row_bar_load    0.025
set strobe_load     0.010

set code   [get_ports {D[*]}]
set lines  [get_ports {ROW[*] ROWB[*] COL[*] COLB[*]}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] \
    [get_ports CLK]

# The strobe lines are the clock forwarded to the array, STBB inverted.
create_generated_clock -name STB -source [get_ports CLK] -divide_by 1 \
    [get_ports STB]
create_generated_clock -name STBB -source [get_ports CLK] -divide_by 1 -invert \
    [get_ports STBB]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# A column line gates the PMOS halves (COL) or NMOS halves (COLB) of 16 row
# string switches down the array; a row line gates one switch half in each
# side string. ROWB's NMOS halves have a fifth of the gate area of ROW's
# PMOS halves beside the same run. Each strobe pin drives only the input of the
# transistor strobe buffer, which drives its line through the 16 tiles: about
# 2.6 pF on STB and 2.3 pF on STBB with the cells' strobe gates.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {D[*] CLK RST_N}]
set_load $column_load     [get_ports {COL[*]}]
set_load $column_bar_load [get_ports {COLB[*]}]
set_load $row_load        [get_ports {ROW[*]}]
set_load $row_bar_load    [get_ports {ROWB[*]}]
set_load $strobe_load     [get_ports {STB STBB}]

# ------------------------------------------------------------------------------
# Code inputs
# ------------------------------------------------------------------------------
# The code must be at the pins 22 ns before the rising edge, when the latch
# closes, and may change 1 ns after it.

set_input_delay -max [expr {$period - $pin_setup}] -clock CLK $code
set_input_delay -min $pin_hold -clock CLK -add_delay $code

# ------------------------------------------------------------------------------
# Line outputs
# ------------------------------------------------------------------------------
# The side string, row-end driver and row string have 18 ns from the lines to
# the last cell's node before the rising edge at slow. The lines must not move
# until the strobe is off at its pin, with 0.2 ns to spare, so their hold
# counts from the fall of the forwarded clock STB.

set_output_delay -max $string_budget -clock CLK $lines
set_output_delay -min [expr {-$line_lag}] -clock STB -clock_fall -add_delay $lines

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# RST_N is asynchronous and clears the latch, so it keeps only a loose bound of
# half a period and no hold check. Its release in either phase leaves a one-hot
# code, the zero or the one on D. The zero delays give reset
# and the strobe pins, which reset drives as data, a clock for check_setup; the
# bound is what times them.

set_input_delay  0.0 -clock CLK [get_ports RST_N]
set_output_delay 0.0 -clock CLK [get_ports {STB STBB}]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
