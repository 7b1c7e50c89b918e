* ------------------------------------------------------------------------------
* bias.sp -- bias mirror across AVDD with one unit load
* ------------------------------------------------------------------------------
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/bias.spice"

* VBN must resolve 85 uV on 0.8 V, far below the default reltol
.option reltol=1e-7 vntol=1e-10 abstol=1e-16

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd      avdd   0      {vdd}
vdvdd      dvdd   0      {dvdd}
ireference avdd   iref   80u
rreference iref   0      10meg

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
xbias      iref   vbn    vbc    avdd   0      bias

* gates of the other 254 sources and cascodes
cvbn       vbn    0      6.8p
cvbc       vbc    0      1.1p

* one unit stack, drain held by an ideal source so its current can be read
vout       out    0      1.5
xunit      out    vbc    vbn    dvdd   0      bias_stack

* small-signal probe, zero at DC
iprobe     0      vbn    dc 0 ac 1

.control
option numdgt=7
save v(avdd) v(vbn) v(vbc) v(out) v(xunit.cascode) v(xunit.source) i(vout) i(vavdd)
+ @m.xunit.xcs.msky130_fd_pr__nfet_01v8[vdsat] @m.xunit.xcas.msky130_fd_pr__nfet_01v8[vdsat]

* AVDD sweep, unit drain at 1.5 V
dc vavdd 1.62 1.98 0.01
let vbn_shift_uv   = (maximum(v(vbn)) - minimum(v(vbn))) * 1e6
let unit_current   = -i(vout)
let unit_shift_pct = (maximum(unit_current) - minimum(unit_current)) / mean(unit_current) * 100
echo "vbn_shift_uv = $&vbn_shift_uv"
echo "unit_shift_pct = $&unit_shift_pct"

* margins above saturation, unit drain at the lowest output voltage
* BSIM4 vdsat is the model's own saturation voltage, velocity saturation included
alter vout dc = 1.365
dc vavdd 1.62 1.98 0.01
let cs_margin_mv  = minimum(v(xunit.source) - @m.xunit.xcs.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let cas_margin_mv = minimum(v(out) - v(xunit.cascode) - @m.xunit.xcas.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "cs_margin_mv = $&cs_margin_mv"
echo "cas_margin_mv = $&cas_margin_mv"

* operating point at the corner supply
alter vout dc = 1.5
op
let vbn_volts     = v(vbn)
let vbc_volts     = v(vbc)
let unit_ua       = -i(vout) * 1e6
let bias_power_mw = -i(vavdd) * v(avdd) * 1e3
echo "vbn = $&vbn_volts"
echo "vbc = $&vbc_volts"
echo "unit_ua = $&unit_ua"
echo "bias_power_mw = $&bias_power_mw"

* conductance of VBN from 1 A of AC current at 1 Hz
ac lin 1 1 1
let vbn_gm_ms = 1e3 / abs(v(vbn))
echo "vbn_gm_ms = $&vbn_gm_ms"
.endc
.end
