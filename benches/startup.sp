MYSCAD startup bench -- bias from zero supplies into the full-scale load

* ------------------------------------------------------------------------------
* startup.sp -- bias start-up from zero supplies
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.param ramp_us=1
.include "../spice/bias.spice"

* The figure compares a transient with an operating point to 2 uA in 1 mA.
.options reltol=1e-5 klu

.param ramp_end={ramp_us*1u}
.param sample_time={ramp_us*1u + 10u}
.csparam ramp_end={ramp_end}
.csparam sample_time={sample_time}

* ------------------------------------------------------------------------------
* Supplies and reference, ramped together
* ------------------------------------------------------------------------------
* The operating point takes the DC values; the transient starts from the
* ramps' zero.

VAVDD  avdd   0     dc {vdd}  PWL(0 0 {ramp_end} {vdd})
VDVDD  dvdd   0     dc {dvdd} PWL(0 0 {ramp_end} {dvdd})
VRAMP  ramp   0     dc 1      PWL(0 0 {ramp_end} 1)

* An ideal source drives the pin of a dead bias to about 100 V, which no
* reference does, so the 80 uA gets the compliance of a PMOS source: full
* current up to 0.2 V below AVDD, none at AVDD.
BIREF  avdd   iref  I = 80u * v(ramp) * tanh((v(avdd) - v(iref)) / 0.05)
RIREF  iref   0     10meg

XBIAS  iref  vbn  vbc  avdd  0  bias

* ------------------------------------------------------------------------------
* Full-scale load
* ------------------------------------------------------------------------------
* DVDD feeds no node of the bias loop, whose own switches are gated from
* AVDD. In the cells it drives M_SW's gate, the keepers and the strobe, which
* steer a unit's current between IOUT and DVDD but reach VBN and VBC only
* through gate overlap. The load switches are therefore gated on from the
* ramped DVDD, as at full scale, and no keeper or strobe is modelled.

.subckt load_group DRAIN VBC VBN SWITCH VSS
XS1   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS2   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS3   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS4   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS5   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS6   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS7   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS8   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS9   DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS10  DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS11  DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS12  DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS13  DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS14  DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
XS15  DRAIN  VBC  VBN  SWITCH  VSS  bias_stack
.ends load_group

* 255 unit stacks, 17 groups of 15
XG1   drain  vbc  vbn  dvdd  0  load_group
XG2   drain  vbc  vbn  dvdd  0  load_group
XG3   drain  vbc  vbn  dvdd  0  load_group
XG4   drain  vbc  vbn  dvdd  0  load_group
XG5   drain  vbc  vbn  dvdd  0  load_group
XG6   drain  vbc  vbn  dvdd  0  load_group
XG7   drain  vbc  vbn  dvdd  0  load_group
XG8   drain  vbc  vbn  dvdd  0  load_group
XG9   drain  vbc  vbn  dvdd  0  load_group
XG10  drain  vbc  vbn  dvdd  0  load_group
XG11  drain  vbc  vbn  dvdd  0  load_group
XG12  drain  vbc  vbn  dvdd  0  load_group
XG13  drain  vbc  vbn  dvdd  0  load_group
XG14  drain  vbc  vbn  dvdd  0  load_group
XG15  drain  vbc  vbn  dvdd  0  load_group
XG16  drain  vbc  vbn  dvdd  0  load_group
XG17  drain  vbc  vbn  dvdd  0  load_group

* bias wires: 16 tile runs of 12 fF in array.spice, 20 fF in dac.spice
CWIRE_VBN  vbn  0  212f
CWIRE_VBC  vbc  0  212f

* output: 250 ohm to AVDD with 3 pF; VDRAIN reads the 255 drains
RLOAD   avdd  iout   250
CPAD    iout  0      3p
VDRAIN  iout  drain  0

.control
option numdgt=7
save v(vbn) v(vbc) i(vdrain)

* bias operating point at the corner supply
op
let reference_ma  = i(vdrain) * 1e3
let reference_vbn = v(vbn)
let reference_vbc = v(vbc)
echo "fullscale_op_ma = $&reference_ma"
echo "vbn_op = $&reference_vbn"
echo "vbc_op = $&reference_vbc"

* ramp from zero, sampled 10 us after its end
let step_max = ramp_end / 200
let stop     = sample_time + step_max
tran $&step_max $&stop 0 $&step_max
meas tran fullscale_end_a find i(vdrain) at=$&sample_time
meas tran vbn_end         find v(vbn)    at=$&sample_time
meas tran vbc_end         find v(vbc)    at=$&sample_time
let fullscale_end_ma = fullscale_end_a * 1e3
echo "fullscale_end_ma = $&fullscale_end_ma"

* A dead operating point would match a dead transient, so the figure is
* printed only against a live reference near 255 units of 4 uA.
let reference_ma        = op1.reference_ma
let fullscale_error_lsb = abs(fullscale_end_ma - reference_ma) / 4e-3
if reference_ma > 0.8
  echo "fullscale_error_lsb = $&fullscale_error_lsb"
else
  echo "reference operating point is not live: $&reference_ma mA"
end
.endc
.end
