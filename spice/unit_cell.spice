* ------------------------------------------------------------------------------
* unit_cell.spice -- 4 uA cascoded NMOS unit with dynamic store
* ------------------------------------------------------------------------------

.subckt unit_cell S STB STBB IOUT VBN VBC DVDD VSS

* ------------------------------------------------------------------------------
* Current path
* ------------------------------------------------------------------------------

* 4.5 um2 of gate: 2 um2 gave sigma(I)/I of 2.0 to 2.4% at tt and slow; the
* aspect of 1/2 keeps the overdrive near 0.25 V and VBN where it was
XMCS   source VBN    VSS    VSS  sky130_fd_pr__nfet_01v8
+ w=1.5  l=3    ad=0.435 as=0.435 pd=3.58  ps=3.58

* series switch below the cascode, in triode at a few mV when on
XMSW   casc   enable source VSS  sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* short cascode keeps the VBC gate charge small while screening IOUT
XMCAS  IOUT   VBC    casc   VSS  sky130_fd_pr__nfet_01v8
+ w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Keepers, on while the cell is off
* ------------------------------------------------------------------------------

* holds M_CS in saturation so the unit draws its 4 uA from DVDD when off
XMKS   source enable DVDD   DVDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* lifts the cascode source above VBC so the cascode tail dies out
XMKC   casc   enable DVDD   DVDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Strobe gate and store
* ------------------------------------------------------------------------------

* least size: the charge it leaves at turn-off lands on the store, not on M_SW
XMTN   S      STB    store  VSS  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMTP   S      STBB   store  DVDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* store inverter: a low string level turns the cell on; drives M_SW and keepers from the rails
XMIN   enable store  VSS    VSS  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMIP   enable store  DVDD   DVDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

.ends unit_cell
