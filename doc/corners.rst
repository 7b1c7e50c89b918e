..
   ----------------------------------------------------------------------------
   corners.rst -- matching, crossings and seeded runs of MYSCAD
   ----------------------------------------------------------------------------

MYSCAD corners and mismatch
===========================

1. Unit currents
----------------

The units bench (``benches/units.sp``, typed by ``tools/units.tcl``) holds
code 255 with the strobe on and IOUT at its mid-scale level, and reads the
output current of each of the 255 units from its cascode at one operating
point, so all 255 currents share one mismatch draw. The figures are
sigma(I)/I of the 255 units, the unit farthest from their mean, and the
endpoint DNL and INL that the currents give in raster order
(``tools/measure.tcl units``). The bench reads the cascodes of the schematic
by name and so runs with ``--schematic``; the tile's extraction adds
capacitance only and leaves these DC currents as they are.

The table gives the run ``signoff sim signoff/myscad.toml units --corner C
--schematic --samples 3 --seed 1 -j 1`` at each corner, with M_CS at w=1.5
l=3. The plan's budget is sigma(I)/I of 2% or less, and the INL must stay
below half of the 1 LSB linearity limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Unit (uA)
     - sigma(I)/I (%)
     - Worst unit (%)
     - DNL (LSB)
     - INL (LSB)
   * - tt
     - 10001, 10002, 10003
     - 3.994, 4.018, 4.001
     - 1.27, 1.29, 1.38
     - -4.32, -4.50, 4.06
     - 0.043, 0.045, 0.041
     - 0.145, 0.192, 0.130
   * - slow
     - 10001, 10002, 10003
     - 3.993, 4.016, 3.998
     - 1.38, 1.40, 1.50
     - -4.69, -4.89, 4.42
     - 0.047, 0.049, 0.044
     - 0.158, 0.209, 0.141
   * - fast
     - 10001, 10002, 10003
     - 3.997, 4.022, 4.006
     - 1.17, 1.18, 1.27
     - -4.05, -4.10, 3.72
     - 0.041, 0.041, 0.037
     - 0.134, 0.178, 0.122

Every draw meets the budget with at least 25% to spare, and the largest INL,
0.21 LSB at slow, is a fifth of the linearity limit. The same seeds give the
same worst cells (67, 149 and 238) at every corner, since the draw follows the
instance order. With M_CS at w=1 l=2 the same runs read 2.04 to 2.40% at tt
and slow (MYSCAD failure notes, note 7).

2. Function bench with mismatch
-------------------------------

The function bench (16 codes at 20 MS/s against the endpoint line) was run on
the schematic with the same three seeds at tt and slow, by ``signoff sim
signoff/myscad.toml function --corner C --schematic --samples 3 --seed 1 -j
1``, after M_CS grew to w=1.5 l=3. The table gives its error beside the run
without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - No mismatch (LSB)
     - Samples 10001, 10002, 10003 (LSB)
   * - tt
     - 0.024
     - 0.292, 0.071, 0.096
   * - slow
     - 0.018
     - 0.320, 0.073, 0.109

The function bench and the units bench expand different netlists, so one seed
draws differently in each, and the two are compared as statistics. The units
bench's INL over all codes spans 0.13 to 0.21 LSB over its nine draws; the
function bench's error at its 16 codes spans 0.07 to 0.32 LSB over six draws,
and it also carries the bias's own mismatch and the output's code-dependent
voltage. Every draw is within a third of the 1 LSB limit.

3. Crossings
------------

Each block's shortest bench was run once on the schematic at the crossings
that the specification's ranges allow, through ``studies/crossings.toml``
(which includes ``signoff/myscad.toml`` and adds the crossings as corners),
each with ``signoff sim studies/crossings.toml BENCH --corner C --schematic``.
``make crossings`` makes the same runs, but on the extracted tile for every
bench except the units bench; it was not run in that form. The crossings are
these.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - AVDD (V)
     - DVDD (V)
     - Temperature (C)
     - Passives
   * - ss_hot
     - ss
     - 1.62
     - 1.62
     - 85
     - high
   * - ff_low_hot
     - ff
     - 1.62
     - 1.62
     - 85
     - low
   * - ss_avdd_low
     - ss
     - 1.62
     - 1.98
     - -20
     - high
   * - ss_dvdd_low
     - ss
     - 1.98
     - 1.62
     - -20
     - high
   * - ff_avdd_low
     - ff
     - 1.62
     - 1.98
     - 85
     - low
   * - ff_dvdd_low
     - ff
     - 1.98
     - 1.62
     - 85
     - low
   * - ss_passives_low
     - ss
     - 1.62
     - 1.62
     - -20
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 1.98
     - 85
     - high

The next table gives each bench's figures at each crossing against the
design review's bounds: the frontend's one-hot count over 256 codes (256) and
its least strobe ordering and non-overlap (0.2 and 0.3 ns or more), the
string path to cell 254 (18 ns or less), the strobe feedthrough (0.2 LSB or
less), the bias's VBN shift across AVDD (85 uV or less) and unit current, the
start-up error for both ramps (0.5 LSB or less) and the units bench's unit
current.

.. list-table::
   :header-rows: 1

   * - Crossing
     - One-hot
     - Lead, lag, non-overlap (ns)
     - String (ns)
     - Feedthrough (LSB)
     - VBN shift (uV)
     - Start-up 1 us, 100 us (LSB)
     - Unit (uA)
   * - ss_hot
     - 256
     - 0.70, 0.70, 0.89
     - 9.43
     - 0.048
     - 62.1
     - 0.059, 0.00003
     - 3.998
   * - ff_low_hot
     - 256
     - 0.49, 0.49, 0.71
     - 6.78
     - 0.058
     - 18.7
     - 0.00015, 0.00010
     - 4.002
   * - ss_avdd_low
     - 256
     - 0.51, 0.51, 0.55
     - 4.88
     - 0.085
     - 8.8
     - 0.041, 0.00022
     - 3.997
   * - ss_dvdd_low
     - 256
     - 0.85, 0.85, 0.86
     - 7.41
     - 0.050
     - 8.8
     - 0.00005, 0.00030
     - 3.997
   * - ff_avdd_low
     - 256
     - 0.36, 0.37, 0.47
     - 4.84
     - 0.089
     - 18.7
     - 0.00002, 0.00002
     - 4.001
   * - ff_dvdd_low
     - 256
     - 0.49, 0.49, 0.71
     - 6.78
     - 0.058
     - 18.7
     - 0.00013, 0.00012
     - 4.003
   * - ss_passives_low
     - 256
     - 0.85, 0.85, 0.86
     - 7.41
     - 0.052
     - 8.8
     - 0.032, 0.00007
     - 3.996
   * - ff_passives_high
     - 256
     - 0.36, 0.37, 0.47
     - 4.84
     - 0.089
     - 18.7
     - 0.00014, 0.00011
     - 4.003

No block stopped working and no figure missed its bound at any crossing, so
no crossing is kept as a row. The least margin is the VBN shift at ss_hot,
62 uV of 85. The string, frontend and feedthrough runs were made before M_CS
grew to w=1.5 l=3 (they do not depend on it but for the feedthrough, whose
ss_avdd_low and ss_dvdd_low runs were made after it); the bias, start-up and
units runs after it. The units bench ran without mismatch here, so its only
figure is the unit current.

4. Seeded runs on the extracted tile
------------------------------------

The specification runs every figure with fixed-seed mismatch, and the locked
settling, glitch, digital supply and analog supply rows carry no samples. Their
benches were therefore run with the extracted tile in all 16 positions, at slow
and fast, by ``signoff sim signoff/myscad.toml BENCH --corner C --samples 3
--seed 1 -j 1``, on the final shielded tile. The glitch samples ran at
skew_ns of 5 only; its runs without mismatch ran at both skews. The table
gives the worst of the three samples beside the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - slow, no mismatch
     - slow, worst sample
     - fast, no mismatch
     - fast, worst sample
   * - settling_rise
     - settle.up_ns
     - 40 ns
     - 34.5
     - 35.1
     - 36.3
     - 36.6
   * - settling_fall
     - settle.down_ns
     - 40 ns
     - 12.4
     - 12.6
     - 10.2
     - 10.2
   * - glitch_127_128
     - glitch.band_127_128_lsb
     - 0.5 LSB
     - 0.027
     - 0.027
     - 0.034
     - 0.034
   * - glitch_63_64
     - glitch.band_63_64_lsb
     - 0.5 LSB
     - 0.015
     - 0.016
     - 0.021
     - 0.022
   * - digital_supply_rejection
     - dsr.ripple_lsb
     - 0.25 LSB
     - 0.047
     - 0.047
     - 0.044
     - 0.044
   * - analog_supply
     - supply.fullscale_shift_lsb
     - 0.5 LSB
     - 0.068
     - 0.072
     - 0.107
     - 0.110

Mismatch moves the settling times by less than 0.6 ns and the glitch and
supply figures by little, since a draw changes the unit currents but not the
couplings and time constants that set these rows. The rising step's margin,
3.4 ns of 40 at fast, is the smallest of these rows (MYSCAD design review,
R13).
