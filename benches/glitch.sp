MYSCAD glitch bench -- carries 127/128 and 63/64 both ways, bits skewed

* ------------------------------------------------------------------------------
* glitch.sp -- mid-scale and quarter-scale carries, both directions
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/frontend.spice"
.include "../spice/side_string.spice"
.include "../spice/tile.spice"
.include "../spice/bias.spice"
.include "../spice/array.spice"
.include "../spice/dac.spice"

* ------------------------------------------------------------------------------
* Data timing
* ------------------------------------------------------------------------------
* The clock falls at 50 ns k and rises at 25 ns + 50 ns k. The late bits change
* 3 ns after the falling edge, at exactly the 22 ns setup, and the others
* abs(skew_ns) earlier, 2 ns before the falling edge at 5 ns. Those early bits
* wait in the closed latch and pass it as it opens, so at most 3 ns of skew
* reach the predecoders and strings while the latch is transparent; holding
* the late bits at the setup limit gives the most skew that setup allows.

* skew_ns above 0 makes D7 to D4 late, below 0 D3 to D0; a late_mask other
* than 0 names the late bits instead (128 makes D7 late alone)
.param skew_ns=5 late_mask=0
.param reset_periods=2 setup_ns=22

.param late_ns={25-setup_ns}
.param high_late={max(sgn(skew_ns),0)} low_late={max(-sgn(skew_ns),0)}
.param late_bits={ternary_fcn(late_mask, late_mask, 240*high_late+15*low_late)}

* each bit at late_ns where late_bits has it, else abs(skew_ns) earlier
.param data7_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/128)+2*floor(late_bits/256))}
.param data6_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/64)+2*floor(late_bits/128))}
.param data5_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/32)+2*floor(late_bits/64))}
.param data4_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/16)+2*floor(late_bits/32))}
.param data3_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/8)+2*floor(late_bits/16))}
.param data2_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/4)+2*floor(late_bits/8))}
.param data1_ns={late_ns-abs(skew_ns)*(1-floor(late_bits/2)+2*floor(late_bits/4))}
.param data0_ns={late_ns-abs(skew_ns)*(1-late_bits+2*floor(late_bits/2))}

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
