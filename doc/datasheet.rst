..
   ----------------------------------------------------------------------------
   datasheet.rst -- MYSCAD 8-bit 20 MS/s current-output video DAC
   ----------------------------------------------------------------------------

MYSCAD datasheet
================

1. Design
---------

MYSCAD is an 8-bit, 20 MS/s current-output DAC for a video port on SKY130
(sky130A). It converts by sequential current selection: 255 identical
cascoded NMOS unit cells of 4 uA sit in a 16 by 16 array, and a
two-dimensional linear string decoder switches them on in raster order, so
code n has cells 0 to n-1 on and one code step moves one cell. The transfer
is monotonic by construction and has no major-carry glitch. Full scale is
1.02 mA, 12.75 times the 80 uA reference, into 250 ohm to AVDD with 3 pF, so
one LSB is 1 mV at the output.

The converter has four blocks. The frontend latches the code while CLK is low
and decodes it into one-hot column and row lines; the side strings set the
levels at the row ends; the array holds 16 drawn tiles of 4 by 4 cells with
their row-string switches and a dummy ring; the bias is a wide-swing cascode
mirror with a start-up follower. Each cell samples its string node while the
strobe is on (CLK high) and holds its state dynamically while CLK is low.
There is no trim, so every figure below is untrimmed.

2. Pins
-------

The converter has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Supply
     - Function
   * - D[7:0]
     - input
     - DVDD
     - code, straight binary, D[7] most significant
   * - CLK
     - input
     - DVDD
     - 20 MHz, continuous; the code passes the latch while CLK is low and
       reaches the cells at the rising edge
   * - RST_N
     - input
     - DVDD
     - low clears the latch and holds the strobe on, so the output goes to
       code 0 without a clock
   * - IOUT
     - output
     - AVDD
     - current sink, 0 to 1.02 mA
   * - IREF
     - input
     - AVDD
     - 80 uA reference current into the pin
   * - AVDD
     - supply
     -
     - 1.62 to 1.98 V, bias and output load
   * - DVDD
     - supply
     -
     - 1.62 to 1.98 V, frontend, strings, strobe, cell drivers and keepers
   * - VSS
     - ground
     -
     - ground and substrate

3. Timing
---------

The code present at a rising edge of CLK reaches the output after that edge
with no further latency. While CLK is low the latch is transparent and the
code runs through the decoder and the strings with the strobe off. At the
rising edge the latch closes and the strobe turns on, so every cell takes its
string level at once, and at the falling edge the strobe turns off before the
latch opens again.

::

    CLK    ____/----------\__________/----------\____
    D      ==X===== code n =====X======= code n+1 ===
            |<-- setup -->|<->| hold
    STB    _____/---------\___________/----------\___
    IOUT   ~~~~~~/ settles to n                    \~~
                 |<- clock to output (half step)

3.1 Stated timing
~~~~~~~~~~~~~~~~~

The following limits apply at every corner. The setup and hold times are the
budgets of the MYSCAD architecture, section 4, which the frontend's flow
constraints also use. The measurements of section 3.2 show the margin to
them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Condition
   * - Clock frequency
     - 20 MHz
     - continuous, 50% duty cycle, 0.5 ns edges
   * - Setup, D to rising CLK
     - 22 ns minimum
     - all bits, 50% points at the pins
   * - Hold, rising CLK to D
     - 1 ns minimum
     - 50% points at the pins
   * - Settling, rising CLK to 0.5 LSB
     - 40 ns maximum
     - 0 to 255 and 255 to 0, 250 ohm and 3 pF

CLK must keep running. The cells hold their state dynamically, so with CLK
parked low and a new code at the pins the output moves to that code within a
few microseconds at the fast corner, with no clock edge, and the DVDD current
rises by milliamperes.

The settle bench changes every bit exactly 22 ns ahead of the rising edge, so
its settling rows are judged at the stated setup time. The glitch bench
changes its late bits exactly 22 ns ahead of the edge and the others 5 ns
earlier, 2 ns before the latch opens, so the skew that reaches the decoder
while the latch is transparent is the most that the setup time allows.

3.2 Measured timing
~~~~~~~~~~~~~~~~~~~

The runs of ``make timing`` were made on 2026-12-24 as its three ``signoff
sim`` commands, typed by hand, on the extracted tile, with the strobe stage
of that day, before it was sized for its real line; they were not run again
on the present frontend. They ran the settle
bench at slow and fast with every bit 22, 18, 14 and 10 ns ahead of the
rising edge.
The settling times stay within 40 ns down to 10 ns of setup, the shortest
tried, so the stated 22 ns leaves at least 12 ns of margin at both corners.
The rising step hardly moves, since it is set by the bias's recovery after
the edge, while the falling step waits for the strings at slow. The table
gives the settling times in ns as rise and fall.

.. list-table::
   :header-rows: 1

   * - Setup (ns)
     - slow
     - fast
   * - 22
     - 34.5, 12.4
     - 36.3, 10.1
   * - 18
     - 34.5, 12.5
     - 36.5, 10.1
   * - 14
     - 34.7, 13.7
     - 36.7, 10.2
   * - 10
     - 34.9, 16.7
     - 36.9, 10.4

The same target ran the function bench at slow and fast with every code
arriving 1, 0.5, 0.25 and 0.05 ns after the rising edge before the one that
loads it. At 1, 0.5 and 0.25 ns every code was loaded at its own edge (error
0.043 LSB at slow and 0.066 LSB at fast, as without the late data). At
0.05 ns both corners loaded each code one edge early, and the row missed by
far. The hold time is therefore between 0.05 and 0.25 ns at both corners,
inside the stated 1 ns.

The clock-to-output delay runs from the rising edge at the CLK pin to the
output's crossing of half the full-scale step, with the data at the stated
setup time. The settle bench prints it at every corner of the CI run named
in section 4, and the 10 to 90% times were read from the same runs' output
waveforms (extracted tile). The table gives them in ns.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow
     - fast
   * - 0 to 255, edge to half step
     - 7.9
     - 8.9
     - 7.5
   * - 0 to 255, 10 to 90%
     - 4.3
     - 4.2
     - 4.4
   * - 255 to 0, edge to half step
     - 2.8
     - 3.9
     - 2.3
   * - 255 to 0, 10 to 90%
     - 3.0
     - 3.0
     - 2.9

The rising step is the slower of the two: the cells that turn on wait for
their string level and their store, and the dip of VBN that follows sets
its tail (section 4).

The model bench steps the whole converter from 0 to 255 and back in its own
run at each corner and seed of that CI run, and reads the delays that the
real-number model uses from it. The strobe delay runs from the rising edge at
the CLK pin to the strobe line at the cells, the string delay from D[7] at
the pin to the last cell's string node at 90% of its swing with the latch
open, and the switching delays from the strobe to the first 10% of the
output's rise and fall. The kick of VBN and its time constant are read from
the same step. The table gives the range over the three seeds.

.. list-table::
   :header-rows: 1

   * - Transistor figure
     - tt
     - slow
     - fast
   * - Strobe, CLK to STB (ns)
     - 2.00 to 2.03
     - 2.83 to 2.97
     - 1.60 to 1.63
   * - String, D[7] to the last node at 90% (ns)
     - 11.1 to 11.4
     - 15.5 to 15.9
     - 9.0 to 9.3
   * - Switching on, strobe to 10% of the rise (ns)
     - 5.92 to 5.98
     - 6.90 to 7.00
     - 5.43 to 5.48
   * - Switching off, strobe to 10% of the fall (ns)
     - 1.49 to 1.52
     - 2.52 to 2.57
     - 1.03 to 1.05
   * - Least VBN on 0 to 255, from its settled value (mV)
     - -11.2 to -11.6
     - -9.6 to -9.8
     - -13.4 to -13.5
   * - VBN recovery time constant (ns)
     - 6.33 to 6.37
     - 6.06 to 6.10
     - 6.66 to 6.69

The model's own step is held to the transistors' of the same run by two
project rows (section 4). The table gives the model's and the transistors'
delay to half step and settling to 0.5 LSB, in ns, as the range over the
three seeds at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistors
     - tt, model
     - slow, transistors
     - slow, model
     - fast, transistors
     - fast, model
   * - 0 to 255, half step
     - 7.85 to 7.92
     - 8.09 to 8.28
     - 8.85 to 8.90
     - 9.10 to 9.16
     - 7.37 to 7.43
     - 7.65 to 7.84
   * - 0 to 255, settling
     - 32.2 to 32.5
     - 31.2 to 31.4
     - 31.6 to 31.9
     - 30.4 to 30.6
     - 33.4 to 33.7
     - 32.4 to 32.7
   * - 255 to 0, half step
     - 2.78 to 2.80
     - 3.19 to 3.22
     - 3.86 to 3.94
     - 4.22 to 4.28
     - 2.31 to 2.33
     - 2.72 to 2.73
   * - 255 to 0, settling
     - 10.05 to 10.08
     - 9.87 to 9.95
     - 11.12 to 11.24
     - 11.03 to 11.18
     - 9.54 to 9.56
     - 9.30 to 9.36

The model bench holds each code of its step for one period, where the settle
bench holds it for three, so its transistor settling times, judged against
the end of that one period, are up to 1.9 ns shorter than the settle rows'.
The model settles about 1 ns early on the rising step at every corner, the
largest of its errors.

The latch opens only after both strobe halves have turned off on their
lines. Runs of the frontend bench through ``signoff sim`` outside CI, on the
present frontend, read 2.62 ns at tt, 4.06 ns at slow and 1.99 ns at fast
from the falling clock edge to the latch's opening, against the 2 ns that
the architecture budgets at slow, so at slow the strings get about 2 ns less
of the low phase. The settling and function rows still pass at slow.

4. Performance
--------------

The table gives every row of the specification and the project's two model
rows with its limit and its figure at each corner that the row names, as the
worst of the three fixed seeds where the row has samples. Every figure comes
from the CI run of commit 88fb9bb on 2026-12-25 (``.ci/run`` on a clean
clone with an empty HOME). In the source column, "extracted tile" means
the whole converter with the drawn tile extracted in all 16 positions and the
frontend, the side strings and the bias as schematic transistors with
estimated wire loads; "model" means the real-number model fed by that
corner's own simulation of the same converter.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - function_tt, function
     - function.error_lsb
     - 1 LSB
     - 0.042
     - 0.031
     - 0.053
     - extracted tile
   * - settling_rise
     - settle.up_ns
     - 40 ns
     - 33.5
     - 32.2
     - 35.2
     - extracted tile
   * - settling_fall
     - settle.down_ns
     - 40 ns
     - 10.0
     - 11.1
     - 9.5
     - extracted tile
   * - glitch_127_128, skew_ns -5 and 5
     - glitch.band_127_128_lsb
     - 0.5 LSB
     - 0.105, 0.105
     - 0.097, 0.098
     - 0.091, 0.096
     - extracted tile
   * - glitch_63_64, skew_ns -5 and 5
     - glitch.band_63_64_lsb
     - 0.5 LSB
     - 0.104, 0.104
     - 0.092, 0.092
     - 0.086, 0.085
     - extracted tile
   * - transfer, eight eighths
     - ramp.min_step_lsb
     - 0 LSB or more
     - 0.9992
     -
     -
     - extracted tile
   * - digital_supply_rejection
     - dsr.ripple_lsb
     - 0.25 LSB
     - 0.044
     - 0.047
     - 0.044
     - extracted tile
   * - analog_supply
     - supply.fullscale_shift_lsb
     - 0.5 LSB
     - 0.085
     - 0.068
     - 0.107
     - extracted tile
   * - bias_startup, ramp_us 1 and 100
     - startup.fullscale_error_lsb
     - 0.5 LSB
     - 0.0001, 0.0001
     - 0.043, 0.0001
     - 0.0001, 0.0001
     - schematic bias
   * - power
     - power.total_mw
     - 5 mW
     - 3.20
     -
     -
     - extracted tile
   * - dnl, 3 seeds
     - model.dnl_lsb
     - 0.5 LSB
     - 0.040
     - 0.044
     - 0.036
     - model
   * - inl, 3 seeds
     - model.inl_lsb
     - 1 LSB
     - 0.267
     - 0.291
     - 0.248
     - model
   * - model_agreement, 3 seeds
     - model.agreement_lsb
     - 0.25 LSB
     - 0.026
     - 0.025
     - 0.025
     - model against extracted tile, static output at the function bench's 16 codes
   * - model_step_delay, 3 seeds, project row
     - model.step_delay_error_ns
     - 2 ns
     - 0.42
     - 0.36
     - 0.41
     - model against the same run's transistors, 0 to 255 and back
   * - model_step_settle, 3 seeds, project row
     - model.step_settle_error_ns
     - 2 ns
     - 1.05
     - 1.30
     - 0.99
     - model against the same run's transistors, 0 to 255 and back
   * - logic_bench
     - logic.failures
     - 0
     - 0
     -
     -
     - RTL and model in Icarus
   * - logic_reset
     - logic.unknown_outputs
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - flow_violations
     - flow.violations
     - 0
     - 0
     -
     -
     - OpenROAD, sky130hd
   * - flow_setup_slow, flow_hold_slow
     - flow.setup_slack_slow_ns, flow.hold_slack_slow_ns
     - 0 ns or more
     -
     - 0.165, 0.327
     -
     - ss_n40C_1v60, 5% derate, design loads
   * - flow_setup_fast, flow_hold_fast
     - flow.setup_slack_fast_ns, flow.hold_slack_fast_ns
     - 0 ns or more
     -
     -
     - 2.800, 0.137
     - ff_n40C_1v95, 5% derate, design loads
   * - settling_rise_stretch
     - settle.up_ns
     - 20 ns, stretch
     - 33.5
     - 32.2
     - 35.2
     - extracted tile, missed
   * - settling_fall_stretch
     - settle.down_ns
     - 20 ns, stretch
     - 10.0
     - 11.1
     - 9.5
     - extracted tile
   * - sfdr_stretch, 3 seeds
     - model.sfdr_dbc
     - 50 dBc or more, stretch
     - 64.4
     - 63.7
     - 65.1
     - model

Each glitch figure is the worst of the carry's two directions, judged from
the falling edge that opens the latch to the sample point of the loading
period. The run prints each direction on its own; in every run of the table
the falling direction (128 to 127, 64 to 63) is the worse, 0.085 to
0.105 LSB against 0.031 to 0.065 LSB rising, and its largest excursion comes
1.5 to 3 ns after the loading edge.

The rising step misses the 20 ns stretch row. The design review keeps the
cause as finding R13: the keepers swing the switching sources' drains by
about 1.4 V, their overlap pulls VBN down by 10 to 14 mV, and VBN recovers
with a time constant near 6.3 ns, so the output reaches the 0.5 LSB band only
about 33 ns after the edge. The seeded runs of the settle, glitch, dsr and
supply benches, whose rows carry no samples, are recorded in the corners and
mismatch report, section 4, from the design before the strobe stage was
resized; they were not run again.

5. Power and area
-----------------

The power bench runs 22 random codes at 20 MS/s at typical, 1.8 V and 27 C,
and reads both supplies. The AVDD figure includes the current through the
output load. The table gives the power by supply from the CI run named in
section 4.

.. list-table::
   :header-rows: 1

   * - Supply
     - Power (mW)
   * - AVDD, with the load
     - 1.63
   * - DVDD
     - 1.56
   * - Total
     - 3.20

The limit is 5 mW in total.

The drawn tile is 76.9 by 51.9 um (3,993.7 um2). The array of 16 tiles is
about 0.064 mm2 before its edge straps. The frontend, the side strings and
the bias are not drawn, so the area of the converter is not known. Area is
reported and not bound.

.. image:: tile_layout.png

6. Supply rejection against frequency
-------------------------------------

The digital supply rejection row holds 50 mV of 1 MHz ripple on DVDD. The
run of ``make dsr-sweep`` (its ``signoff sim`` command typed by hand on
2026-12-24, extracted tile, tt, with the strobe stage of that day) repeated
it at code 128
with the ripple at 2, 4, 7, 10, 14 and 19 whole periods in the last 39 clock
periods. None of these counts shares a factor with 39, so the 39 samples, one
a period, fall on 39 distinct phases of the ripple. The table gives the
peak-to-peak output ripple.

.. list-table::
   :header-rows: 1

   * - Ripple frequency (MHz)
     - Output ripple (LSB)
   * - 1.03
     - 0.046
   * - 2.05
     - 0.090
   * - 3.59
     - 0.157
   * - 5.13
     - 0.229
   * - 7.18
     - 0.329
   * - 9.74
     - 0.469

The ripple grows in proportion to frequency, as a coupling capacitance from a
DVDD-driven node to IOUT would give. Its size, about 0.94 uA of peak current
for 3.06 V/us of peak supply slope at 9.74 MHz, matches about 0.3 pF, but the
path was not traced. The specification bounds the ripple at 1 MHz only. From
about 5.6 MHz, interpolated between the points at 5.13 and 7.18 MHz, the
output ripple exceeds the 0.25 LSB that it sets there.

7. Crossings
------------

Each block's shortest bench was run once on the schematic at the crossings
that the supply, temperature and passive ranges allow: ss hot, ff hot at
1.62 V, AVDD and DVDD at opposite ends at ss and ff, and passives against
transistors. No block stopped working and no figure missed its bound at any
crossing. The corners and mismatch report keeps the table, section 3.

8. Plots
--------

``make plots`` (``tools/plots.py``) draws the plots below from a sign-off run
and from the supply sweep of section 6, and each title names its run and
source. The model, settle and glitch plots here were drawn from the CI run
named in section 4, and the supply sweep's from the sweep of section 6 on the
design of 2026-12-24.
The tile's layout above is drawn by ``make tile-plot`` (``layout/plot.py``)
from the tile's GDS.

.. image:: model_linearity.png
.. image:: model_spectrum.png
.. image:: settle.png
.. image:: glitch.png
.. image:: dsr_sweep.png

9. Not run
----------

The following were not run: an extraction of the array, the frontend, the
side strings or the bias, none of which is drawn; wire resistance in the
tile's extraction, which is capacitance only; the supply sweep of section 6
at slow and fast, and on the present frontend at any corner; the timing
sweeps of section 3.2 at tt, and on the present frontend at any corner; the
seeded runs of the corners and mismatch report on the present frontend;
noise, for which ngspice gives no figure in transient.
