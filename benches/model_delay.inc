* ------------------------------------------------------------------------------
* model_delay.inc -- strobe, string, cell and bias timing of one step
* ------------------------------------------------------------------------------
* The model bench writes the deck around this body, with the corner's header,
* the configured cells, the array, the top, the fixture and a control section
* that runs the transient and writes the waveform. Code 0 is loaded under
* reset at 25 ns, code 255 at 75 ns and code 0 at 125 ns; each step's final
* level is read at the end of its own period, as the settle bench reads it.

.param reset_periods=1

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Every bit changes 22 ns before the rising edge that loads it, the stated
* setup time, as in the settle bench.

.param rise_at=53n fall_at=103n

VD7  drive7  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD7  drive7  d7  50
VD6  drive6  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD6  drive6  d6  50
VD5  drive5  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD5  drive5  d5  50
VD4  drive4  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD4  drive4  d4  50
VD3  drive3  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD3  drive3  d3  50
VD2  drive2  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD2  drive2  d2  50
VD1  drive1  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD1  drive1  d1  50
VD0  drive0  0  PWL(0 0 {rise_at} 0 {rise_at+0.5n} {dvdd} {fall_at} {dvdd} {fall_at+0.5n} 0)
RD0  drive0  d0  50

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* The extracted tile names its inner nets flat (xr3_node2 for xr3.node2), so
* the string probe reads the drawn tile and fails on the schematic.

.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save i(vsense) v(iout) v(xdac.stb) v(xdac.xarray.xt33.xr3_node2) v(xdac.vbn)
.save v(avdd) v(dvdd)
