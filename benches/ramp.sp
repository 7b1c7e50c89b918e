MYSCAD ramp bench -- one eighth of a ramp through every code

* ------------------------------------------------------------------------------
* ramp.sp -- 33 codes from ramp_start, one a period
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

.param ramp_start=0
.param reset_periods=2 data_high_ns=2 data_low_ns=2

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

.include "fixture.inc"
.include "stimulus/ramp.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)

* The ramp is read once a period, where the output has settled, so it runs
* at reltol 1.6e-3 with time steps of up to 5 ns. Against 8e-4 its smallest
* step moved by 0.001 LSB, and against 4e-4 and 1 ns by less than 0.002 LSB,
* at tt and slow (MYSCAD simulation accuracy and cost, section 5).
.option reltol=1.6e-3

.control
set wr_singlescale
set wr_vecnames
tran 1n 1775n 0 5n
let clk = v(clk)
let rst_n = v(rst_n)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
let iout = i(vsense)
wrdata ramp.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout
rusage all
.endc
.end
