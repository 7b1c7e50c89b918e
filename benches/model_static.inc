* ------------------------------------------------------------------------------
* model_static.inc -- array, bias and output of the static runs
* ------------------------------------------------------------------------------
* The model bench writes the deck around this body: the corner's header, the
* configured cells, the array, the code drive, the bias's own operating point
* from the step as a nodeset, and a control section that reads the cascodes and
* sources of the extracted or schematic tile by name.

* A unit is 4 uA of up to 1.02 mA through the output, so the currents must
* resolve a nanoampere.
.options reltol=1e-6 abstol=1e-12 klu

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

* ------------------------------------------------------------------------------
* Reference, bias and array
* ------------------------------------------------------------------------------

IREF   avdd   iref   80u
RIREF  iref   0      10meg

XBIAS  iref   vbn    vbc    avdd   0  bias

XARRAY
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7 COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15
+ stb stbb iout_pin vbn vbc dvdd 0 array

* ------------------------------------------------------------------------------
* Code and strobe
* ------------------------------------------------------------------------------
* The strobe is held on, so every store follows its string node and the array
* is static at each code.

VCODE  code   0      255
VSTB   stb    0      {dvdd}
VSTBB  stbb   0      0

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* At code 255 IOUT is held at its mid-scale level, AVDD less 128 LSB, through
* RHOLD, so every unit is read at one output voltage. The loaded codes open
* RHOLD and leave the 250 ohm load alone, as the function bench loads the pin.

VSENSE iout   iout_pin  0
RLOAD  avdd   iout      250
CPAD   iout   0         3p
VHOLD  avdd   hold      0.128
RHOLD  hold   iout      1m
