MYSCAD tile bench -- unit currents of one tile, turned on one by one

* ------------------------------------------------------------------------------
* tile.sp -- spread of one tile's unit currents under the real bias
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/tile.spice"
.include "../spice/bias.spice"

* A unit is 4 uA of up to 64 uA in the output branch and the row holds the
* spread to 20 nA, so the current must resolve a few picoamperes.
.options reltol=1e-7 abstol=1e-14 vntol=1e-9

VAVDD  avdd   0      {vdd}
VDVDD  dvdd   0      {dvdd}

* ------------------------------------------------------------------------------
* Reference, bias and tile
* ------------------------------------------------------------------------------

IREF   avdd   iref   80u
RIREF  iref   0      10meg

XBIAS  iref   vbn    vbc    avdd   0  bias

XTILE  in0 in1 in2 in3 out0 out1 out2 out3 col0 col1 col2 col3
+ colb0 colb1 colb2 colb3 stb stbb iout vbn vbc dvdd 0 tile

* ------------------------------------------------------------------------------
* Code, strobe and load
* ------------------------------------------------------------------------------
* The code is the voltage of node code, swept in steps of 1 V. Code 4 r + k
* selects column k, pulls both ends of the rows below row r and the input end
* of row r to the select level (0 V) and lifts the others to dvdd, as the
* neighbouring tiles, side strings and column drivers do. Code 16 turns every
* cell on. The strobe is held on, so every store follows its string node.

VCODE  code   0      0
.func code_row()    {floor((v(code)+0.5)/4)}
.func code_column() {floor(v(code)+0.5)-4*floor((v(code)+0.5)/4)}

BIN0   in0    0  V = {dvdd}*u(0-0.5-code_row())
BIN1   in1    0  V = {dvdd}*u(1-0.5-code_row())
BIN2   in2    0  V = {dvdd}*u(2-0.5-code_row())
BIN3   in3    0  V = {dvdd}*u(3-0.5-code_row())
BOUT0  out0   0  V = {dvdd}*u(0+0.5-code_row())
BOUT1  out1   0  V = {dvdd}*u(1+0.5-code_row())
BOUT2  out2   0  V = {dvdd}*u(2+0.5-code_row())
BOUT3  out3   0  V = {dvdd}*u(3+0.5-code_row())
BCOL0  col0   0  V = {dvdd}*u(0.5-abs(code_column()-0))
BCOL1  col1   0  V = {dvdd}*u(0.5-abs(code_column()-1))
BCOL2  col2   0  V = {dvdd}*u(0.5-abs(code_column()-2))
BCOL3  col3   0  V = {dvdd}*u(0.5-abs(code_column()-3))
BCOLB0 colb0  0  V = {dvdd}*(1-u(0.5-abs(code_column()-0)))
BCOLB1 colb1  0  V = {dvdd}*(1-u(0.5-abs(code_column()-1)))
BCOLB2 colb2  0  V = {dvdd}*(1-u(0.5-abs(code_column()-2)))
BCOLB3 colb3  0  V = {dvdd}*(1-u(0.5-abs(code_column()-3)))

VSTB   stb    0      {dvdd}
VSTBB  stbb   0      0

* the output load of the DAC: 250 ohm to AVDD, current read by VSENSE
VSENSE avdd   load   0
RLOAD  load   iout   250

* Without a guess near the live state the operating point search falls back
* on a transient one from zero supplies, which stays in the bias's
* zero-current state.
.nodeset v(vbn)=0.83 v(vbc)=1.26

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vcode 0 16 1
let code  = v(code)
let total = i(vsense)
wrdata tile_units.txt code total
.endc
.end
