MYSCAD settle bench -- code 0 to 255 and back

* ------------------------------------------------------------------------------
* settle.sp -- full-scale steps, every exit from the band counted
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

* Every bit changes 22 ns before the rising edge, the stated setup time, so the
* strings are still moving where the datasheet allows it.
.param reset_periods=2 data_ns=3
.param data_high_ns={data_ns} data_low_ns={data_ns}

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

.include "fixture.inc"
.include "stimulus/settle.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)
* The extracted tile names its inner nets flat (xr3_node2 for xr3.node2), so
* this probe reads the drawn tile and fails on the schematic.
.save v(xdac.vbn) v(xdac.vbc) v(xdac.xarray.xt33.xr3_xu2_source)

.control
set wr_singlescale
set wr_vecnames
tran 1n 425n

* bias and far-cell source during the rising step
meas tran vbn_least min v(xdac.vbn) from=125n to=275n > /dev/null
meas tran vbc_least min v(xdac.vbc) from=125n to=275n > /dev/null
meas tran far_source_least min v(xdac.xarray.xt33.xr3_xu2_source) from=125n to=275n > /dev/null
echo "vbn_least_v = $&vbn_least"
echo "vbc_least_v = $&vbc_least"
echo "far_source_least_v = $&far_source_least"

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
wrdata settle.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout
rusage all
.endc
.end
