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

* strobe lines, the array's 16 tiles in a chain
* Each tile hangs behind a 24 fF run of the array (240 um at 0.1 fF/um) and
* loads its extracted strobe wiring, 127 fF on STB and 111 fF on STBB, and 16
* strobe gates, given as one kit device of their total width with its channel
* on. A run is taken in 0.4 um metal3 at 0.047 ohm/sq, as the drawn tile's
* strobe spine, so 28 ohm; the far cell sits behind 16 runs, and the lines
* carry about 2.6 pF (STB) and 2.3 pF (STBB).
.subckt stb_tile in out dvdd
Rrun       in           out   28.2
Crun       out          0     24f
Cwire      out          0     127f
Xgates     0            out   0     0     sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
.ends stb_tile

.subckt stbb_tile in out dvdd
Rrun       in           out   28.2
Crun       out          0     24f
Cwire      out          0     111f
Xgates     dvdd         out   dvdd  dvdd  sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
.ends stbb_tile

Xstb1      stb          stb_near dvdd stb_tile
Xstb2      stb_near     stb2     dvdd stb_tile
Xstb3      stb2         stb3     dvdd stb_tile
Xstb4      stb3         stb4     dvdd stb_tile
Xstb5      stb4         stb5     dvdd stb_tile
Xstb6      stb5         stb6     dvdd stb_tile
Xstb7      stb6         stb7     dvdd stb_tile
Xstb8      stb7         stb8     dvdd stb_tile
Xstb9      stb8         stb9     dvdd stb_tile
Xstb10     stb9         stb10    dvdd stb_tile
Xstb11     stb10        stb11    dvdd stb_tile
Xstb12     stb11        stb12    dvdd stb_tile
Xstb13     stb12        stb13    dvdd stb_tile
Xstb14     stb13        stb14    dvdd stb_tile
Xstb15     stb14        stb15    dvdd stb_tile
Xstb16     stb15        stb_far  dvdd stb_tile

Xstbb1     stbb         stbb_near dvdd stbb_tile
Xstbb2     stbb_near    stbb2    dvdd stbb_tile
Xstbb3     stbb2        stbb3    dvdd stbb_tile
Xstbb4     stbb3        stbb4    dvdd stbb_tile
Xstbb5     stbb4        stbb5    dvdd stbb_tile
Xstbb6     stbb5        stbb6    dvdd stbb_tile
Xstbb7     stbb6        stbb7    dvdd stbb_tile
Xstbb8     stbb7        stbb8    dvdd stbb_tile
Xstbb9     stbb8        stbb9    dvdd stbb_tile
Xstbb10    stbb9        stbb10   dvdd stbb_tile
Xstbb11    stbb10       stbb11   dvdd stbb_tile
Xstbb12    stbb11       stbb12   dvdd stbb_tile
Xstbb13    stbb12       stbb13   dvdd stbb_tile
Xstbb14    stbb13       stbb14   dvdd stbb_tile
Xstbb15    stbb14       stbb15   dvdd stbb_tile
Xstbb16    stbb15       stbb_far dvdd stbb_tile

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(dvdd) i(Vdvdd) v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9) v(row10) v(row11) v(row12) v(row13) v(row14) v(row15)
.save v(stb_near) v(stbb_near) v(stb_far) v(stbb_far) v(Xfe.latch) v(Xfe.latch_n)

.tran 1n 12950n

.control
run

* strobe ordering and phases, every cycle after reset
* Every edge is looked for inside its own period (td, from and to), so that a
* missing edge fails its measure: from td alone the search would read the next
* period's edge, and a failed measure keeps the last period's value. Each edge
* is timed from the start of its window (trig at), because a measure keeps six
* digits and an absolute time would lose 10 ps at 12 us.
* The strobe halves are timed at the near cell (first tile) and the far cell
* (last tile), and the worst of the two ends is kept: the heavier STB line
* delays its far edges more, which widens the lead and narrows the lag there.
let half        = 0.5 * mean(v(dvdd))
let lead        = 1
let lag         = 1
let gap         = 1
let latency     = 0
let latch_delay = 0
let period      = 2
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
  meas tran strobe_on_near trig at=$&rise_from targ v(stbb_near) val=$&half fall=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null
  meas tran stb_on_near trig at=$&rise_from targ v(stb_near) val=$&half rise=1 td=$&rise_from from=$&rise_from to=$&rise_to > /dev/null

  meas tran clock_fall trig at=$&fall_from targ v(clk) val=$&half fall=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran stb_off trig at=$&fall_from targ v(stb_far) val=$&half fall=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran strobe_off trig at=$&fall_from targ v(stbb_far) val=$&half rise=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran stb_off_near trig at=$&fall_from targ v(stb_near) val=$&half fall=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran strobe_off_near trig at=$&fall_from targ v(stbb_near) val=$&half rise=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran latch_open trig at=$&fall_from targ v(Xfe.latch) val=$&half rise=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null
  meas tran latch_n_open trig at=$&fall_from targ v(Xfe.latch_n) val=$&half fall=1 td=$&fall_from from=$&fall_from to=$&fall_to > /dev/null

  * worst of the two ends
  let lead_now = stb_on - strobe_on
  if stb_on_near - strobe_on_near < lead_now
    let lead_now = stb_on_near - strobe_on_near
  end
  let lag_now = strobe_off - stb_off
  if strobe_off_near - stb_off_near < lag_now
    let lag_now = strobe_off_near - stb_off_near
  end
  let first_on = strobe_on
  if strobe_on_near < first_on
    let first_on = strobe_on_near
  end
  let last_off = strobe_off
  if strobe_off_near > last_off
    let last_off = strobe_off_near
  end
  let latency_now = stb_on - clock_rise

  * The latch counts as shut once both halves are and as open once either is,
  * for the gaps; its opening delay waits for both halves, and counts from
  * period 3, as reset holds the latch shut past period 2's falling edge.
  let closed = latch_close
  if latch_n_close > closed
    let closed = latch_n_close
  end
  let opened = latch_open
  if latch_n_open < opened
    let opened = latch_n_open
  end
  let both_open = latch_open
  if latch_n_open > both_open
    let both_open = latch_n_open
  end

  if lead_now < lead
    let lead = lead_now
  end
  if lag_now < lag
    let lag = lag_now
  end
  if first_on - closed < gap
    let gap = first_on - closed
  end
  if opened - last_off < gap
    let gap = opened - last_off
  end
  if latency_now > latency
    let latency = latency_now
  end
  if period > 2
    if both_open - clock_fall > latch_delay
      let latch_delay = both_open - clock_fall
    end
  end
  let period = period + 1
end

meas tran supply_current avg i(Vdvdd) from=150n to=12950n > /dev/null

let stb_lead_on_ns       = lead * 1e9
let stb_lag_off_ns       = lag * 1e9
let nonoverlap_ns        = gap * 1e9
let clk_to_stb_ns        = latency * 1e9
let clk_to_latch_open_ns = latch_delay * 1e9
let power_mw             = -supply_current * mean(v(dvdd)) * 1e3
echo "stb_lead_on_ns = $&stb_lead_on_ns"
echo "stb_lag_off_ns = $&stb_lag_off_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "clk_to_stb_ns = $&clk_to_stb_ns"
echo "clk_to_latch_open_ns = $&clk_to_latch_open_ns"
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
