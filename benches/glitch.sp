MYSCAD glitch bench -- 127 to 128 and 63 to 64 with skewed bits

* ------------------------------------------------------------------------------
* glitch.sp -- mid-scale and quarter-scale carries, bits skewed
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

* skew_ns above 0 makes D7 to D4 late, below 0 makes D3 to D0 late
.param skew_ns=5
.param reset_periods=2
.param data_high_ns={2+max(skew_ns,0)} data_low_ns={2+max(-skew_ns,0)}

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

.include "fixture.inc"
.include "stimulus/glitch.inc"

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vsense)

.control
set wr_singlescale
set wr_vecnames
tran 1n 525n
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
wrdata glitch.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout
rusage all
.endc
.end
