* ------------------------------------------------------------------------------
* fixture.inc -- clock, reset, reference and load around the DAC
* ------------------------------------------------------------------------------
* The deck sets reset_periods and supplies the avdd and dvdd nodes. Rising
* clock edges fall at 25 ns + 50 ns k; reset is released while the clock is
* low, reset_periods periods in.

* clock and reset through 50 ohm, 0.5 ns edges
VCLK   clock_drive  0  PULSE(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
RCLK   clock_drive  clk    50
VRST   reset_drive  0  PWL(0 0 {reset_periods*50n+1n} 0 {reset_periods*50n+1.5n} {dvdd})
RRST   reset_drive  rst_n  50

* reference: 80 uA into the pin, 10 Mohm from the pin to ground
IREF   avdd   iref   80u
RIREF  iref   0      10meg

* load: 250 ohm to AVDD with 3 pF of pad, current read by VSENSE
VSENSE avdd   load   0
RLOAD  load   iout   250
CPAD   iout   0      3p

XDAC   d7 d6 d5 d4 d3 d2 d1 d0 clk rst_n iout iref avdd dvdd 0 dac
