* ------------------------------------------------------------------------------
* model_delay.inc -- strobe, string and cell timing of one step
* ------------------------------------------------------------------------------
* The model bench writes the deck around this body, with the corner's header,
* the configured cells, the array, the top, the fixture and the settle bench's
* data sources (code 0, then 255 loaded at 125 ns, then 0 loaded at 275 ns).

.param reset_periods=2 data_high_ns=2 data_low_ns=2

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

* The extracted tile names its inner nets flat (xr3_node2 for xr3.node2), so
* the string probe reads the drawn tile and fails on the schematic.
.save v(clk) v(d7) v(xdac.stb) v(xdac.xarray.xt33.xr3_node2) v(iout) v(dvdd) v(avdd)

.control
tran 0.1n 325n 0 0.1n

* thresholds
let half       = 0.5 * v(dvdd)[0]
let tenth      = 0.1 * v(dvdd)[0]
let full_scale = v(avdd)[0] - 0.255
let rise_low   = v(avdd)[0] - 0.1 * 0.255
let rise_high  = v(avdd)[0] - 0.9 * 0.255
let fall_high  = v(avdd)[0] - 0.9 * 0.255
let fall_low   = v(avdd)[0] - 0.1 * 0.255

* strobe at the rising edge that loads 255, release at the next falling edge
meas tran strobe  trig v(clk) val=$&half rise=3 targ v(xdac.stb) val=$&half rise=3
meas tran release trig v(clk) val=$&half fall=3 targ v(xdac.stb) val=$&half fall=3

* data at the pin to the last cell's string node, 90% of its swing
meas tran string  trig v(d7) val=$&half rise=1 targ v(xdac.xarray.xt33.xr3_node2) val=$&tenth fall=1

* output current 10% to 90% on the step up and the step down
meas tran up_start    when v(iout)=$&rise_low  fall=1
meas tran up_end      when v(iout)=$&rise_high fall=1
meas tran down_start  when v(iout)=$&fall_high rise=1
meas tran down_end    when v(iout)=$&fall_low  rise=1

let strobe_ns  = strobe * 1e9
let release_ns = release * 1e9
let string_ns  = string * 1e9
let up_ns      = (up_end - up_start) * 1e9
let down_ns    = (down_end - down_start) * 1e9
echo "strobe_ns $&strobe_ns"
echo "release_ns $&release_ns"
echo "string_ns $&string_ns"
echo "up_10_90_ns $&up_ns"
echo "down_10_90_ns $&down_ns"
rusage all
.endc
