* ------------------------------------------------------------------------------
* dac.spice -- MYSCAD top level
* ------------------------------------------------------------------------------

.subckt dac D7 D6 D5 D4 D3 D2 D1 D0 CLK RST_N IOUT IREF AVDD DVDD VSS

* ------------------------------------------------------------------------------
* Frontend
* ------------------------------------------------------------------------------

XFRONT D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7
+ COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7
+ ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15
+ STB STBB DVDD VSS frontend

* ------------------------------------------------------------------------------
* Side strings
* ------------------------------------------------------------------------------

XSIDE
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7
+ ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ DVDD VSS side_string

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

XARRAY
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7
+ COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15
+ STB STBB IOUT VBN VBC DVDD VSS array

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XBIAS IREF VBN VBC AVDD VSS bias

* ------------------------------------------------------------------------------
* Estimated wire loads of the top-level runs
* ------------------------------------------------------------------------------
* Bias lines from the mirror to the array edge, about 200 um each.

CWVBN  VBN   VSS  20f
CWVBC  VBC   VSS  20f

.ends dac
