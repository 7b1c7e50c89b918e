* ------------------------------------------------------------------------------
* side_string.spice -- row-end levels from the one-hot row select
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One stage: switch, side node and row-end driver
* ------------------------------------------------------------------------------
* The switch from PREV to NODE is open while SEL is high. The side node carries
* the inverse of the row-end level, so it loads one driver input and not a row
* string.

.subckt side_stage PREV NODE SEL SELB END DVDD VSS

* low-Vt and twice the row switch: it passes mid-rail at the slow corner and
* the side chain comes first on the worst path
XSN   PREV   SELB   NODE   VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP   PREV   SEL    NODE   DVDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row-end driver: charges one row string of 16 switches and 16 cells
XDN   END    NODE   VSS    VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP   END    NODE   DVDD   DVDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load, one row pitch of side run
CW    NODE   VSS    2f

.ends side_stage

* ------------------------------------------------------------------------------
* Last switch and fixed row ends
* ------------------------------------------------------------------------------

.subckt side_switch A B SEL SELB DVDD VSS
XSN   A      SELB   B      VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP   A      SEL    B      DVDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends side_switch

.subckt row_end IN END DVDD VSS
XDN   END    IN     VSS    VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP   END    IN     DVDD   DVDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends row_end

* ------------------------------------------------------------------------------
* Side strings
* ------------------------------------------------------------------------------
* Left: DVDD feeds side node 0 and the open switch below row r stops it, so
* L[0..r] select (VSS) and the rows above deselect. Right: the open switch above
* row r leaves R[0..r-1] selecting and R[r..15] deselecting. L[0] always selects
* and R[15] always deselects, each from a driver of its own so every row end
* has the same source.

.subckt side_string ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7
+ ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ DVDD VSS

* left side
XL0   DVDD   L0   DVDD VSS row_end
XL1   DVDD   left1   ROW0  ROWB0  L1   DVDD VSS side_stage
XL2   left1  left2   ROW1  ROWB1  L2   DVDD VSS side_stage
XL3   left2  left3   ROW2  ROWB2  L3   DVDD VSS side_stage
XL4   left3  left4   ROW3  ROWB3  L4   DVDD VSS side_stage
XL5   left4  left5   ROW4  ROWB4  L5   DVDD VSS side_stage
XL6   left5  left6   ROW5  ROWB5  L6   DVDD VSS side_stage
XL7   left6  left7   ROW6  ROWB6  L7   DVDD VSS side_stage
XL8   left7  left8   ROW7  ROWB7  L8   DVDD VSS side_stage
XL9   left8  left9   ROW8  ROWB8  L9   DVDD VSS side_stage
XL10  left9  left10  ROW9  ROWB9  L10  DVDD VSS side_stage
XL11  left10 left11  ROW10 ROWB10 L11  DVDD VSS side_stage
XL12  left11 left12  ROW11 ROWB11 L12  DVDD VSS side_stage
XL13  left12 left13  ROW12 ROWB12 L13  DVDD VSS side_stage
XL14  left13 left14  ROW13 ROWB13 L14  DVDD VSS side_stage
XL15  left14 left15  ROW14 ROWB14 L15  DVDD VSS side_stage
XL16  left15 VSS     ROW15 ROWB15      DVDD VSS side_switch

* right side
XR0   DVDD   right0  ROW0  ROWB0  R0   DVDD VSS side_stage
XR1   right0 right1  ROW1  ROWB1  R1   DVDD VSS side_stage
XR2   right1 right2  ROW2  ROWB2  R2   DVDD VSS side_stage
XR3   right2 right3  ROW3  ROWB3  R3   DVDD VSS side_stage
XR4   right3 right4  ROW4  ROWB4  R4   DVDD VSS side_stage
XR5   right4 right5  ROW5  ROWB5  R5   DVDD VSS side_stage
XR6   right5 right6  ROW6  ROWB6  R6   DVDD VSS side_stage
XR7   right6 right7  ROW7  ROWB7  R7   DVDD VSS side_stage
XR8   right7 right8  ROW8  ROWB8  R8   DVDD VSS side_stage
XR9   right8 right9  ROW9  ROWB9  R9   DVDD VSS side_stage
XR10  right9 right10 ROW10 ROWB10 R10  DVDD VSS side_stage
XR11  right10 right11 ROW11 ROWB11 R11 DVDD VSS side_stage
XR12  right11 right12 ROW12 ROWB12 R12 DVDD VSS side_stage
XR13  right12 right13 ROW13 ROWB13 R13 DVDD VSS side_stage
XR14  right13 right14 ROW14 ROWB14 R14 DVDD VSS side_stage
XR15  right14 VSS     ROW15 ROWB15     DVDD VSS side_switch
XR16  VSS    R15  DVDD VSS row_end

.ends side_string
