MYSCAD dsr sweep bench -- DVDD ripple from 1 to 10 MHz at code 128

* ------------------------------------------------------------------------------
* dsr_sweep.sp -- digital supply rejection against ripple frequency
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

* The sine starts at the rising edge of period 4 and makes ripple_periods
* whole periods in the last 39 clock periods. 39 has no factor in common with
* the swept counts, so the 39 samples fall on 39 distinct phases.
.param ripple_amplitude=50m ripple_periods=2
.param ripple_frequency={ripple_periods/(39*50n)}
.param reset_periods=2 data_high_ns=2 data_low_ns=2

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  SIN({dvdd} {ripple_amplitude} {ripple_frequency} 225n)

.include "fixture.inc"
.include "stimulus/dsr.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)

.control
set wr_singlescale
set wr_vecnames
tran 1n 2175n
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
wrdata dsr.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout
rusage all
.endc
.end
