MYSCAD string bench -- worst string path, code 0 to 255

* ------------------------------------------------------------------------------
* string.sp -- side chain, row-end driver and row chain to cell 254
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss
.param vdd=1.62 dvdd=1.62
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
.include "stimulus/settle.inc"

* the row select leaves the frontend, the side chain flips row 15's left end
* and the low level runs through 15 row switches to cell 254 (row 15, column 14)
* The extracted tile names its inner nets flat (xr3_node2 for xr3.node2), so
* this probe reads the drawn tile and fails on the schematic.
.save v(xdac.row15) v(xdac.l15) v(xdac.xarray.xt33.xr3_node2)

.save v(dvdd)

.control
tran 1n 175n
let half  = 0.5 * v(dvdd)[0]
let tenth = 0.1 * v(dvdd)[0]
meas tran side_s trig v(xdac.row15) val=$&half rise=1 targ v(xdac.l15) val=$&half fall=1 > /dev/null
meas tran path_s trig v(xdac.row15) val=$&half rise=1 targ v(xdac.xarray.xt33.xr3_node2) val=$&tenth fall=1 > /dev/null
let side = side_s * 1e9
let path = path_s * 1e9
echo "side_50_ns = $&side"
echo "path_90_ns = $&path"
rusage all
.endc
.end
