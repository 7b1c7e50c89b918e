* ------------------------------------------------------------------------------
* bias.spice -- wide-swing cascode bias mirror
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit stack, four stacks
* ------------------------------------------------------------------------------
* Each stack repeats the unit's source, switch and cascode, so the ratio of
* every branch to a unit holds by construction. A single wide device would
* shift Vth by its width and miss 4.00 uA.

.subckt bias_stack DRAIN VBC GATE SWITCH VSS
XCAS  DRAIN   VBC     cascode VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit M_CAS
XSW   cascode SWITCH  source  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit M_SW
XCS   source  GATE    VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=3   ad=0.435 as=0.435 pd=3.58  ps=3.58  $ unit M_CS
.ends bias_stack

.subckt bias_group DRAIN VBC GATE SWITCH VSS
XS1   DRAIN  VBC  GATE  SWITCH  VSS  bias_stack
XS2   DRAIN  VBC  GATE  SWITCH  VSS  bias_stack
XS3   DRAIN  VBC  GATE  SWITCH  VSS  bias_stack
XS4   DRAIN  VBC  GATE  SWITCH  VSS  bias_stack
.ends bias_group

.subckt bias IREF VBN VBC AVDD VSS

* ------------------------------------------------------------------------------
* Input branch, 20 units at IREF
* ------------------------------------------------------------------------------
* switch gates on AVDD, which equals DVDD at every corner, as a unit's on level
XINPUT1  IREF  VBC  IREF  AVDD  VSS  bias_group
XINPUT2  IREF  VBC  IREF  AVDD  VSS  bias_group
XINPUT3  IREF  VBC  IREF  AVDD  VSS  bias_group
XINPUT4  IREF  VBC  IREF  AVDD  VSS  bias_group
XINPUT5  IREF  VBC  IREF  AVDD  VSS  bias_group

* ------------------------------------------------------------------------------
* Copy of IREF into the PMOS mirror
* ------------------------------------------------------------------------------
* The shield takes the AVDD swing of VBP, so the copy cascodes sit still.
XSHIELD            VBP              VBC   copy_drain       VSS  sky130_fd_pr__nfet_01v8_lvt  w=100  l=0.5  ad=29     as=29     pd=200.58 ps=200.58 $ wide low-Vt, saturated down to AVDD 1.62 V at ss
XCOPY1   copy_drain  VBC  IREF  AVDD  VSS  bias_group
XCOPY2   copy_drain  VBC  IREF  AVDD  VSS  bias_group
XCOPY3   copy_drain  VBC  IREF  AVDD  VSS  bias_group
XCOPY4   copy_drain  VBC  IREF  AVDD  VSS  bias_group
XCOPY5   copy_drain  VBC  IREF  AVDD  VSS  bias_group

* ------------------------------------------------------------------------------
* PMOS mirror, 3 x IREF into VBN
* ------------------------------------------------------------------------------
XP_REFERENCE       p_reference      VBP   AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=4    ad=58     as=58     pd=400.58 ps=400.58 $ L=4 for output resistance, 0.2 V overdrive at 80 uA
XPC_REFERENCE      VBP              VBPC  p_reference      AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=2    ad=58     as=58     pd=400.58 ps=400.58 $ L=2 cascode, gain near 100
XP_OUTPUT1         p_output         VBP   AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=4    ad=58     as=58     pd=400.58 ps=400.58 $ copy of P_REFERENCE
XP_OUTPUT2         p_output         VBP   AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=4    ad=58     as=58     pd=400.58 ps=400.58 $ copy of P_REFERENCE
XP_OUTPUT3         p_output         VBP   AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=4    ad=58     as=58     pd=400.58 ps=400.58 $ copy of P_REFERENCE
XPC_OUTPUT1        VBN              VBPC  p_output         AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=2    ad=58     as=58     pd=400.58 ps=400.58 $ copy of PC_REFERENCE
XPC_OUTPUT2        VBN              VBPC  p_output         AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=2    ad=58     as=58     pd=400.58 ps=400.58 $ copy of PC_REFERENCE
XPC_OUTPUT3        VBN              VBPC  p_output         AVDD sky130_fd_pr__pfet_01v8_lvt  w=200  l=2    ad=58     as=58     pd=400.58 ps=400.58 $ copy of PC_REFERENCE

* ------------------------------------------------------------------------------
* VBN diode, 60 units at 240 uA
* ------------------------------------------------------------------------------
* 60 units give 1.5 mS or more at the slow corner.
XDIODE1   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE2   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE3   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE4   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE5   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE6   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE7   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE8   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE9   VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE10  VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE11  VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE12  VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE13  VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE14  VBN  VBC  VBN  AVDD  VSS  bias_group
XDIODE15  VBN  VBC  VBN  AVDD  VSS  bias_group

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
XSINK              VBPC             IREF  VSS              VSS  sky130_fd_pr__nfet_01v8      w=7.5  l=3    ad=2.175  as=2.175  pd=15.58  ps=15.58  $ 5 unit widths, about 20 uA
XP_WEAK            VBPC             VBPC  AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ weak diode, VBPC near AVDD - 1 V

* ------------------------------------------------------------------------------
* Cascode bias VBC
* ------------------------------------------------------------------------------
* AVDD - VBC is only 0.35 V at 1.62 V, too little for a cascoded copy at
* the main mirror's density. VBC is fed by a low-density copy, saturated
* near 0.1 V, whose cascode gate is VBP. Every millivolt of VBC moves VBN
* by about 14 uV through the sources' output conductance.
XSHIELD_LOW        VBPL             VBC   low_drain        VSS  sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ low-Vt, takes the AVDD swing of VBPL
XCAS_LOW           low_drain        VBC   low_c            VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2 unit widths
XSW_LOW            low_c            AVDD  low_s            VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2 unit widths
XCS_LOW            low_s            IREF  VSS              VSS  sky130_fd_pr__nfet_01v8      w=3    l=3    ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2 unit widths, 8 uA
XP_LOW_REFERENCE   p_low_reference  VBPL  AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=60   l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ low density, saturated near 0.1 V
XPC_LOW_REFERENCE  VBPL             VBP   p_low_reference  AVDD sky130_fd_pr__pfet_01v8_lvt  w=60   l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ same as P_LOW_REFERENCE
XP_LOW_OUTPUT      p_low_output     VBPL  AVDD             AVDD sky130_fd_pr__pfet_01v8_lvt  w=60   l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ copy of P_LOW_REFERENCE
XPC_LOW_OUTPUT     VBC              VBP   p_low_output     AVDD sky130_fd_pr__pfet_01v8_lvt  w=60   l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ copy of PC_LOW_REFERENCE

* replica of a unit cascode over a triode level device gated by VBC
XCAS_LEVEL         VBC              VBC   level_c          VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit cascode density at 8 uA
XSW_LEVEL          level_c          AVDD  level_s          VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit switch density at 8 uA
XLEVEL             level_s          VBC   VSS              VSS  sky130_fd_pr__nfet_01v8      w=1    l=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ triode, sets c 0.17 V or more above vdsat

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Zero current is a stable state: VBC gates the cascodes that carry the
* current it is made from. The follower can only source into VBC, so it
* never holds the bias off.
* While the loop is dead, IREF rises to the reference's compliance near AVDD
* at any ramp rate, and the follower holds VBC 0.4 to 0.6 V below it; on a
* 100 us ramp the loop takes over by AVDD 1.23 V at ss, -20 C.
* Live, IREF sits 0.40 to 0.46 V below VBC: the gate is 1.07 V or more below
* threshold (ff, 85 C, 1.62 V the least), under 1 pA against VBC's 8 uA.
XSTART             AVDD             IREF  VBC              VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low-Vt and 4 um wide for drive near 1.2 V at ss

* ------------------------------------------------------------------------------
* VBC reservoir
* ------------------------------------------------------------------------------
* 0.2 pC of cascode gate charge on a full-scale step dips VBC by 16 mV.
XRESERVOIR1       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap
XRESERVOIR2       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap
XRESERVOIR3       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap
XRESERVOIR4       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap
XRESERVOIR5       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap
XRESERVOIR6       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap
XRESERVOIR7       VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF total at low cap

.ends bias
