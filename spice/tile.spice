* ------------------------------------------------------------------------------
* tile.spice -- 4 by 4 unit cells with their string switches
* ------------------------------------------------------------------------------

.include "unit_cell.spice"

* ------------------------------------------------------------------------------
* One row of four cells
* ------------------------------------------------------------------------------
* Switch k of a row string is open while COL[k] is high. Low-Vt halves keep the
* switch conducting at mid-rail at the slow corner, where a regular-Vt gate of
* this size is nearly off; wider devices load the chain with their own junctions
* and gain little.

.subckt tile_row IN OUT COL0 COL1 COL2 COL3 COLB0 COLB1 COLB2 COLB3
+ STB STBB IOUT VBN VBC DVDD VSS

* string switches
XSN0  IN     COLB0  node0  VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP0  IN     COL0   node0  DVDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1  node0  COLB1  node1  VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1  node0  COL1   node1  DVDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2  node1  COLB2  node2  VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2  node1  COL2   node2  DVDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3  node2  COLB3  OUT    VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3  node2  COL3   OUT    DVDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cells
XU0   node0  STB STBB IOUT VBN VBC DVDD VSS unit_cell
XU1   node1  STB STBB IOUT VBN VBC DVDD VSS unit_cell
XU2   node2  STB STBB IOUT VBN VBC DVDD VSS unit_cell
XU3   OUT    STB STBB IOUT VBN VBC DVDD VSS unit_cell

.ends tile_row

* ------------------------------------------------------------------------------
* Tile
* ------------------------------------------------------------------------------

.subckt tile IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 COL0 COL1 COL2 COL3
+ COLB0 COLB1 COLB2 COLB3 STB STBB IOUT VBN VBC DVDD VSS

XR0   IN0  OUT0  COL0 COL1 COL2 COL3 COLB0 COLB1 COLB2 COLB3
+ STB STBB IOUT VBN VBC DVDD VSS tile_row
XR1   IN1  OUT1  COL0 COL1 COL2 COL3 COLB0 COLB1 COLB2 COLB3
+ STB STBB IOUT VBN VBC DVDD VSS tile_row
XR2   IN2  OUT2  COL0 COL1 COL2 COL3 COLB0 COLB1 COLB2 COLB3
+ STB STBB IOUT VBN VBC DVDD VSS tile_row
XR3   IN3  OUT3  COL0 COL1 COL2 COL3 COLB0 COLB1 COLB2 COLB3
+ STB STBB IOUT VBN VBC DVDD VSS tile_row

* dummy ring: twenty sources of the unit's geometry around the 4 by 4, every
* terminal at VSS, so edge cells see the surroundings of inner ones
XD0   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD4   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD5   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD6   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD7   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD8   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD9   VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD10  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD11  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD12  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD13  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD14  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD15  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD16  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD17  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD18  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD19  VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends tile
