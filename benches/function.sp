MYSCAD function bench -- 16 codes after reset

* ------------------------------------------------------------------------------
* function.sp -- 16 codes at 20 MS/s against the end-point line
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

* The timing sweep moves data_ns to just behind the rising edge before, where
* the hold time is measured.
.param reset_periods=2 data_ns=2
.param data_high_ns={data_ns} data_low_ns={data_ns}

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

.include "fixture.inc"
.include "stimulus/function.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)

* The codes are read once a period, where the output has settled, so it runs
* at reltol 8e-4 with time steps of up to 5 ns. Against 4e-4 and 1 ns its
* figures moved by less than 0.05 LSB at tt and slow (MYSCAD simulation
* accuracy and cost, section 5).
.option reltol=8e-4

.control
set wr_singlescale
set wr_vecnames
tran 1n 925n 0 5n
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
wrdata function.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout
rusage all
.endc
.end
