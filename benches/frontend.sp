* ------------------------------------------------------------------------------
* frontend.sp -- frontend decode, clock and strobe over all 256 codes
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8

.include "../spice/frontend.spice"

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xfe d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8 colb9 colb10 colb11 colb12 colb13 colb14 colb15
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15
+ stb stbb dvdd 0 frontend

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

Vdvdd      dvdd         0     {dvdd}

* 20 MHz, rising edges at 25 ns and every 50 ns after
Vclk       clk_source   0     PULSE(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
Rclk       clk_source   clk   50

* reset for two periods, released while the clock is low
Vrst_n     rst_n_source 0     PWL(0 0 110n 0 110.5n {dvdd})
Rrst_n     rst_n_source rst_n 50

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Code 255 is held through reset to show the clear. After reset, period p,
* counted from 0 at time 0, carries code 167 (p - 1) mod 256: every code once,
* with many bits changing at each step, 2 ns after the falling edge.

.include "stimulus/frontend.inc"

Rd0        d0_source   d0    50
Rd1        d1_source   d1    50
Rd2        d2_source   d2    50
Rd3        d3_source   d3    50
Rd4        d4_source   d4    50
Rd5        d5_source   d5    50
Rd6        d6_source   d6    50
Rd7        d7_source   d7    50

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* column lines, string switch gates and wire
Ccol0      col0         0     150f
Ccol1      col1         0     150f
Ccol2      col2         0     150f
Ccol3      col3         0     150f
Ccol4      col4         0     150f
Ccol5      col5         0     150f
Ccol6      col6         0     150f
Ccol7      col7         0     150f
Ccol8      col8         0     150f
Ccol9      col9         0     150f
Ccol10     col10        0     150f
Ccol11     col11        0     150f
Ccol12     col12        0     150f
Ccol13     col13        0     150f
Ccol14     col14        0     150f
Ccol15     col15        0     150f
Ccolb0     colb0        0     60f
Ccolb1     colb1        0     60f
Ccolb2     colb2        0     60f
Ccolb3     colb3        0     60f
Ccolb4     colb4        0     60f
Ccolb5     colb5        0     60f
Ccolb6     colb6        0     60f
Ccolb7     colb7        0     60f
Ccolb8     colb8        0     60f
Ccolb9     colb9        0     60f
Ccolb10    colb10       0     60f
Ccolb11    colb11       0     60f
Ccolb12    colb12       0     60f
Ccolb13    colb13       0     60f
Ccolb14    colb14       0     60f
Ccolb15    colb15       0     60f

* row lines, side string switch gates and wire
Crow0      row0         0     40f
Crow1      row1         0     40f
Crow2      row2         0     40f
Crow3      row3         0     40f
Crow4      row4         0     40f
Crow5      row5         0     40f
Crow6      row6         0     40f
Crow7      row7         0     40f
Crow8      row8         0     40f
Crow9      row9         0     40f
Crow10     row10        0     40f
Crow11     row11        0     40f
Crow12     row12        0     40f
Crow13     row13        0     40f
Crow14     row14        0     40f
Crow15     row15        0     40f
Crowb0     rowb0        0     40f
Crowb1     rowb1        0     40f
Crowb2     rowb2        0     40f
Crowb3     rowb3        0     40f
Crowb4     rowb4        0     40f
Crowb5     rowb5        0     40f
Crowb6     rowb6        0     40f
Crowb7     rowb7        0     40f
Crowb8     rowb8        0     40f
Crowb9     rowb9        0     40f
Crowb10    rowb10       0     40f
Crowb11    rowb11       0     40f
Crowb12    rowb12       0     40f
Crowb13    rowb13       0     40f
Crowb14    rowb14       0     40f
Crowb15    rowb15       0     40f

* strobe lines, 256 cell gates on 4 mm of wire in four sections
Rstb1      stb          stb1  100
Cstb1      stb1         0     180f
Rstb2      stb1         stb2  100
Cstb2      stb2         0     180f
Rstb3      stb2         stb3  100
Cstb3      stb3         0     180f
Rstb4      stb3         stb_far 100
Cstb4      stb_far      0     180f

Rstbb1     stbb         stbb1 100
Cstbb1     stbb1        0     180f
Rstbb2     stbb1        stbb2 100
Cstbb2     stbb2        0     180f
Rstbb3     stbb2        stbb3 100
Cstbb3     stbb3        0     180f
Rstbb4     stbb3        stbb_far 100
Cstbb4     stbb_far     0     180f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(dvdd) i(Vdvdd) v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9) v(row10) v(row11) v(row12) v(row13) v(row14) v(row15)
.save v(stb_far) v(stbb_far) v(Xfe.latch) v(Xfe.latch_n)

.tran 1n 12950n

.control
run

* strobe ordering and phases, every cycle after reset
* Every edge is looked for inside its own period (td, from and to), so that a
* missing edge fails its measure: from td alone the search would read the next
* period's edge, and a failed measure keeps the last period's value. Each edge
* is timed from the start of its window (trig at), because a measure keeps six
* digits and an absolute time would lose 10 ps at 12 us.
let half     = 0.5 * mean(v(dvdd))
let lead     = 1
let lag      = 1
let gap      = 1
let latency  = 0
let period   = 2
while period < 258
  let rise_from = 50e-9 * period + 20e-9
  let rise_to   = 50e-9 * period + 45e-9
  let fall_from = 50e-9 * period - 5e-9
  let fall_to   = 50e-9 * period + 20e-9

  meas tran clock_rise trig at=$&rise_from targ v(clk) val=$&half rise=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null
  meas tran latch_close trig at=$&rise_from targ v(Xfe.latch) val=$&half fall=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null
  meas tran latch_n_close trig at=$&rise_from targ v(Xfe.latch_n) val=$&half rise=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null
  meas tran strobe_on trig at=$&rise_from targ v(stbb_far) val=$&half fall=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null
  meas tran stb_on trig at=$&rise_from targ v(stb_far) val=$&half rise=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null

  meas tran stb_off trig at=$&fall_from targ v(stb_far) val=$&half fall=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran strobe_off trig at=$&fall_from targ v(stbb_far) val=$&half rise=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran latch_open trig at=$&fall_from targ v(Xfe.latch) val=$&half rise=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran latch_n_open trig at=$&fall_from targ v(Xfe.latch_n) val=$&half fall=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null

  let lead_now    = stb_on - strobe_on
  let lag_now     = strobe_off - stb_off
  let latency_now = stb_on - clock_rise

  let closed = latch_close
  if latch_n_close > closed
    let closed = latch_n_close
  end
  let opened = latch_open
  if latch_n_open < opened
    let opened = latch_n_open
  end

  if lead_now < lead
    let lead = lead_now
  end
  if lag_now < lag
    let lag = lag_now
  end
  if strobe_on - closed < gap
    let gap = strobe_on - closed
  end
  if opened - strobe_off < gap
    let gap = opened - strobe_off
  end
  if latency_now > latency
    let latency = latency_now
  end
  let period = period + 1
end

meas tran supply_current avg i(Vdvdd) from=150n to=12950n > /dev/null

let stb_lead_on_ns = lead * 1e9
let stb_lag_off_ns = lag * 1e9
let nonoverlap_ns  = gap * 1e9
let clk_to_stb_ns  = latency * 1e9
let power_mw       = -supply_current * mean(v(dvdd)) * 1e3
echo "stb_lead_on_ns = $&stb_lead_on_ns"
echo "stb_lag_off_ns = $&stb_lag_off_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "clk_to_stb_ns = $&clk_to_stb_ns"
echo "power_mw = $&power_mw"

* waveforms for the one-hot count
set wr_singlescale
set wr_vecnames
let clk   = v(clk)
let rst_n = v(rst_n)
let d0    = v(d0)
let d1    = v(d1)
let d2    = v(d2)
let d3    = v(d3)
let d4    = v(d4)
let d5    = v(d5)
let d6    = v(d6)
let d7    = v(d7)
let col0  = v(col0)
let col1  = v(col1)
let col2  = v(col2)
let col3  = v(col3)
let col4  = v(col4)
let col5  = v(col5)
let col6  = v(col6)
let col7  = v(col7)
let col8  = v(col8)
let col9  = v(col9)
let col10 = v(col10)
let col11 = v(col11)
let col12 = v(col12)
let col13 = v(col13)
let col14 = v(col14)
let col15 = v(col15)
let row0  = v(row0)
let row1  = v(row1)
let row2  = v(row2)
let row3  = v(row3)
let row4  = v(row4)
let row5  = v(row5)
let row6  = v(row6)
let row7  = v(row7)
let row8  = v(row8)
let row9  = v(row9)
let row10 = v(row10)
let row11 = v(row11)
let row12 = v(row12)
let row13 = v(row13)
let row14 = v(row14)
let row15 = v(row15)
wrdata frontend.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15

* run statistics for tools/tolerance.tcl
rusage all
.endc

.end
