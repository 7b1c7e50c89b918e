MYSCAD power bench -- random codes at 20 MS/s

* ------------------------------------------------------------------------------
* power.sp -- AVDD and DVDD power with the load
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

.param reset_periods=2 data_high_ns=2 data_low_ns=2

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

.include "fixture.inc"
.include "stimulus/power.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)
.save v(avdd) v(dvdd) i(vavdd) i(vdvdd)

* The supply currents are averaged over whole periods, so the deck runs
* at reltol 8e-4 with time steps of up to 5 ns. Against 4e-4 and 1 ns the
* power moved by 0.07% at tt (MYSCAD simulation accuracy and cost, section 5).
.option reltol=8e-4

.control
set wr_singlescale
set wr_vecnames
tran 1n 1225n 0 5n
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
let dvdd = v(dvdd)
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
wrdata power.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout avdd dvdd i_avdd i_dvdd
rusage all
.endc
.end
