* ------------------------------------------------------------------------------
* frontend_edges.sp -- test case: the frontend bench's analysis on ideal edges
* ------------------------------------------------------------------------------
* Not a bench. Ideal sources stand in for the frontend, and everything from the
* Analysis title on is a copy of benches/frontend.sp, which the driver
* tests/cases/frontend_edges.tcl holds equal. With held_stbb=1, STBB at the far
* cell stays low from period 100 into period 102, so period 101 has neither
* its turn-off nor its turn-on edge; held_stb=1 does the same to STB, and
* held_near_stbb, held_near_stb and held_latch_n to the near cell's halves and
* to latch_n.

.param vdd=1.8 dvdd=1.8
.param held_stbb=0 held_stb=0 held_near_stbb=0 held_near_stb=0 held_latch_n=0
.param swap=0 open_early=0

* ------------------------------------------------------------------------------
* Stand-in for the frontend
* ------------------------------------------------------------------------------
* Each period has its rising clock edge R at 50p + 25 ns and its falling edge F
* at 50p + 50 ns; the clock crosses half supply 0.25 ns after each. The edges
* cross half supply at:
*   latch      R + 0.350 (shut)      F + 1.558 (open)
*   latch_n    R + 0.404 (shut)      F + 1.600 (open)
*   STBB far   R + 0.853 (on)        F + 1.054 (off)
*   STB far    R + 1.356 (on)        F + 0.347 (off)
*   STBB near  R + 0.653 (on)        F + 0.854 (off)
*   STB near   R + 1.056 (on)        F + 0.047 (off)
* so the lead is 0.403 ns (near; 0.503 far), the lag 0.707 ns (far; 0.807
* near), the nonoverlap 0.249 ns (near STBB on after latch_n shut; 0.504 ns on
* the turn-off side), the clock to far STB 1.106 ns and the clock to latch open
* 1.350 ns (latch_n). swap=1 trades the near cell's edges for the far cell's
* and latch's for latch_n's, which moves every worst to the other source and
* leaves the figures but the clock to far STB (0.806 ns) as they are.
* open_early=1 opens both latch halves 0.4 ns earlier, so the turn-off side
* sets the nonoverlap at 0.104 ns (latch after far STBB off) and the clock to
* latch open is 0.950 ns. The odd picoseconds show up a loss of precision.

* Each source below crosses half supply at R + on and F + off: its delay is
* 24.95 + on and its width 24.9 + off - on, in ns.

.subckt frontend_stand_in dvdd
Vlatch     latch        0            PULSE({dvdd} 0 {(24.95 + 0.350 + 0.054 * swap) * 1e-9} 0.1n 0.1n {(24.9 + 1.208 - 0.012 * swap - 0.4 * open_early) * 1e-9} 50n)
Vlatch_n   latch_n      latch_n_held PULSE(0 {dvdd} {(24.95 + 0.404 - 0.054 * swap) * 1e-9} 0.1n 0.1n {(24.9 + 1.196 + 0.012 * swap - 0.4 * open_early) * 1e-9} 50n)
Vheld      latch_n_held 0            PWL(0 0 5038n 0 5038.1n {dvdd * held_latch_n} 5088n {dvdd * held_latch_n} 5088.1n 0)
.ends frontend_stand_in

Xfe        dvdd         frontend_stand_in

Vdvdd      dvdd         0     {dvdd}
Rdvdd      dvdd         0     10k
Vclk       clk          0     PULSE(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
Vrst_n     rst_n        0     PWL(0 0 110n 0 110.5n {dvdd})

Vstb       stb_far      stb_held       PULSE(0 {dvdd} {(24.95 + 1.356 - 0.3 * swap) * 1e-9} 0.1n 0.1n {(24.9 - 1.009) * 1e-9} 50n)
Vstbb      stbb_far     stbb_held      PULSE({dvdd} 0 {(24.95 + 0.853 - 0.2 * swap) * 1e-9} 0.1n 0.1n {(24.9 + 0.201) * 1e-9} 50n)
Vstb_near  stb_near     stb_near_held  PULSE(0 {dvdd} {(24.95 + 1.056 + 0.3 * swap) * 1e-9} 0.1n 0.1n {(24.9 - 1.009) * 1e-9} 50n)
Vstbb_near stbb_near    stbb_near_held PULSE({dvdd} 0 {(24.95 + 0.653 + 0.2 * swap) * 1e-9} 0.1n 0.1n {(24.9 + 0.201) * 1e-9} 50n)

* Shift a line by a full supply from mid-way through one strobe to mid-way
* through the next, so that it crosses half supply at neither edge between.
Vheld_stb       stb_held       0  PWL(0 0 5038n 0 5038.1n {dvdd * held_stb} 5088n {dvdd * held_stb} 5088.1n 0)
Vheld_stbb      stbb_held      0  PWL(0 0 5038n 0 5038.1n {-dvdd * held_stbb} 5088n {-dvdd * held_stbb} 5088.1n 0)
Vheld_near_stb  stb_near_held  0  PWL(0 0 5038n 0 5038.1n {dvdd * held_near_stb} 5088n {dvdd * held_near_stb} 5088.1n 0)
Vheld_near_stbb stbb_near_held 0  PWL(0 0 5038n 0 5038.1n {-dvdd * held_near_stbb} 5088n {-dvdd * held_near_stbb} 5088.1n 0)

* data and line outputs, written out by the analysis only
Vd0        d0           0     0
Vd1        d1           0     0
Vd2        d2           0     0
Vd3        d3           0     0
Vd4        d4           0     0
Vd5        d5           0     0
Vd6        d6           0     0
Vd7        d7           0     0
Vcol0      col0         0     0
Vcol1      col1         0     0
Vcol2      col2         0     0
Vcol3      col3         0     0
Vcol4      col4         0     0
Vcol5      col5         0     0
Vcol6      col6         0     0
Vcol7      col7         0     0
Vcol8      col8         0     0
Vcol9      col9         0     0
Vcol10     col10        0     0
Vcol11     col11        0     0
Vcol12     col12        0     0
Vcol13     col13        0     0
Vcol14     col14        0     0
Vcol15     col15        0     0
Vrow0      row0         0     0
Vrow1      row1         0     0
Vrow2      row2         0     0
Vrow3      row3         0     0
Vrow4      row4         0     0
Vrow5      row5         0     0
Vrow6      row6         0     0
Vrow7      row7         0     0
Vrow8      row8         0     0
Vrow9      row9         0     0
Vrow10     row10        0     0
Vrow11     row11        0     0
Vrow12     row12        0     0
Vrow13     row13        0     0
Vrow14     row14        0     0
Vrow15     row15        0     0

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
