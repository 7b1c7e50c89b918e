MYSCAD tile string bench -- one row string of the array, driven by a row end

* ------------------------------------------------------------------------------
* tile_string.sp -- row string delay through one tile and four tiles
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8
.include "../spice/tile.spice"
.include "../spice/side_string.spice"
.include "../spice/bias.spice"

.options reltol=4e-4

VAVDD  avdd   0      {vdd}
VDVDD  dvdd   0      {dvdd}

* ------------------------------------------------------------------------------
* Reference, bias and one tile row of the array
* ------------------------------------------------------------------------------
* Every switch is closed, so row 3 runs from the row-end driver through the
* sixteen switches of four tiles to an open end, as a row of the array does
* without the right side string. The other rows sit at the deselect level.

IREF   avdd   iref   80u
RIREF  iref   0      10meg

XBIAS  iref   vbn    vbc    avdd   0  bias

XT0    dvdd dvdd dvdd in3 dvdd dvdd dvdd out3 0 0 0 0
+ dvdd dvdd dvdd dvdd stb stbb iout vbn vbc dvdd 0 tile
XT1    dvdd dvdd dvdd out3 dvdd dvdd dvdd hop2 0 0 0 0
+ dvdd dvdd dvdd dvdd stb stbb iout vbn vbc dvdd 0 tile
XT2    dvdd dvdd dvdd hop2 dvdd dvdd dvdd hop3 0 0 0 0
+ dvdd dvdd dvdd dvdd stb stbb iout vbn vbc dvdd 0 tile
XT3    dvdd dvdd dvdd hop3 dvdd dvdd dvdd end3 0 0 0 0
+ dvdd dvdd dvdd dvdd stb stbb iout vbn vbc dvdd 0 tile

* estimated wire loads between tiles, as in spice/array.spice
CHOP1  out3   0  3f
CHOP2  hop2   0  3f
CHOP3  hop3   0  3f

* row 3's left end, driven as the side string drives it: the select level
* runs in as the driver's input rises through 50 ohm with a 0.5 ns edge
VSELECT select_drive 0 PWL(0 0 5n 0 5.5n {dvdd})
RSELECT select_drive select 50
XEND   select in3 dvdd 0 row_end

VSTB   stb    0      {dvdd}
VSTBB  stbb   0      0

VSENSE avdd   load   0
RLOAD  load   iout   250

.nodeset v(vbn)=0.83 v(vbc)=1.26

.save v(in3) v(out3) v(end3) v(dvdd)

.control
tran 10p 60n
let half  = 0.5 * v(dvdd)[0]
let tenth = 0.1 * v(dvdd)[0]
meas tran tile_s trig v(in3) val=$&half fall=1 targ v(out3) val=$&tenth fall=1 > /dev/null
meas tran row_s trig v(in3) val=$&half fall=1 targ v(end3) val=$&tenth fall=1 > /dev/null
let tile = tile_s * 1e9
let row  = row_s * 1e9
echo "tile_90_ns = $&tile"
echo "row_90_ns = $&row"
.endc
.end
