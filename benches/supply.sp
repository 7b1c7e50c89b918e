MYSCAD supply bench -- full scale at AVDD 1.62 V and 1.98 V

* ------------------------------------------------------------------------------
* supply.sp -- full-scale current across the AVDD range
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

* AVDD moves from 1.62 V to 1.98 V in the low phase of period 6, whatever the
* corner's own AVDD
.param reset_periods=2 data_high_ns=2 data_low_ns=2

VAVDD  avdd   0  PWL(0 1.62 300n 1.62 305n 1.98)
VDVDD  dvdd   0  {dvdd}

.include "fixture.inc"
.include "stimulus/supply.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)
.save v(avdd)

* Full scale is read where the output has settled, so the deck runs
* at reltol 8e-4 with time steps of up to 5 ns. Against 4e-4 and 1 ns its
* figures moved by less than 0.05 LSB at tt and slow (MYSCAD simulation
* accuracy and cost, section 5).
.option reltol=8e-4

.control
set wr_singlescale
set wr_vecnames
tran 1n 525n 0 5n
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
let avdd = v(avdd)
wrdata supply.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout avdd
rusage all
.endc
.end
