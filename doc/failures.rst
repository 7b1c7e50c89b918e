..
   ----------------------------------------------------------------------------
   failures.rst -- design failures met while building MYSCAD
   ----------------------------------------------------------------------------

MYSCAD failure notes
====================

Each note gives what failed, its cause and the fix. They are in the order in
which they were met.

1. Data drivers returned to a floating net
------------------------------------------

The first whole-DAC function run at tt read code 0 for 255, 15, 127 and every
other code with several bits rising together, and the DAC's output agreed
with the wrong codes. The typed data sources returned to a net named ``VSS``,
which in a deck is not ground, so the eight drivers floated on a node held
only by gmin. The sources now return to node 0, and the KLU solver (which
refuses such a singular matrix at the operating point) now catches the same
slip.

2. Bench time step forced every point
-------------------------------------

The first decks asked ``tran 0.05n``; ngspice takes the print step as its
largest time step, so a 925 ns function run needed at least 18,500 points of
the 4,100-device netlist and ran for over 15 minutes before it was stopped.
The decks now ask ``tran 1n`` and let the truncation error set the step; the
measured points per cycle are in the accuracy note.

3. Default linear solver dominated the cost
-------------------------------------------

With ngspice's default sparse solver, factoring and solving took 48% of a
whole-DAC transient at tt (85 s of 178 s for 4.5 cycles). KLU cut the factor
and solve time from 85 s to 13.5 s on the same run, so the sign-off runs every
deck with KLU.

4. One-hot count read the next code
-----------------------------------

The first one-hot count of the frontend bench found 1 of 256 codes correct at
every corner. It read the column and row lines at the end of each period,
where the clock is low and the open latch has already passed the next code to
the lines. The count now reads the lines just before the falling clock edge,
while the latch still holds the period's code, and found 256 of 256 at tt,
slow and fast. The synthetic test waveform now changes its lines after the
falling edge, as the frontend does, so the old reading fails the test.

5. Standalone corners ran at 27 C
---------------------------------

The project's standalone runs of the block benches and the first cost run at
slow replaced each deck's supply line with the corner's supplies and
temperature, then removed every temperature line, the new one included, so
the slow and fast block figures of that run were taken at 27 C. The old
temperature lines are now removed first, and a deck without exactly one
library and one supply line is refused.
