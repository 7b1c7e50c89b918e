* ------------------------------------------------------------------------------
* model_delay.inc -- strobe, string and cell timing of one step
* ------------------------------------------------------------------------------
* The model bench writes the deck around this body, with the corner's header,
* the configured cells, the array, the top, the fixture and the settle bench's
* data sources (code 0, then 255 loaded at 125 ns, then 0 loaded at 275 ns).

.param reset_periods=2 data_high_ns=2 data_low_ns=2

VAVDD  avdd   0  {vdd}
VDVDD  dvdd   0  {dvdd}

* The extracted tile names its inner nets flat (xr3_node2 for xr3.node2), so
* the string probe reads the drawn tile and fails on the schematic.
.save v(clk) v(d7) v(xdac.stb) v(xdac.xarray.xt33.xr3_node2) v(iout) v(dvdd) v(avdd)

* The measures stand outside a control section: in an included file the kit's
* HSPICE mode reads "$" as the start of a comment.
.tran 1n 325n

* strobe at the rising edge that loads 255 (125 ns), release at the next
* falling edge; reset holds the strobe on until 101 ns
.meas tran strobe  trig v(clk) val={0.5*dvdd} rise=1 td=120n targ v(xdac.stb) val={0.5*dvdd} rise=1 td=120n
.meas tran release trig v(clk) val={0.5*dvdd} fall=1 td=140n targ v(xdac.stb) val={0.5*dvdd} fall=1 td=140n

* data at the pin to the last cell's string node, 90% of its swing
.meas tran string  trig v(d7) val={0.5*dvdd} rise=1 targ v(xdac.xarray.xt33.xr3_node2) val={0.1*dvdd} fall=1

* output 10% to 90% of a 255 mV step, up and down
.meas tran up_10_90   trig v(iout) val={vdd-0.1*0.255} fall=1 targ v(iout) val={vdd-0.9*0.255} fall=1
.meas tran down_10_90 trig v(iout) val={vdd-0.9*0.255} rise=1 targ v(iout) val={vdd-0.1*0.255} rise=1
