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
temperature lines were then removed first. The project's own deck runner has
since gone: every bench, the block benches and studies included, now runs
through ``signoff sim``, which supplies the corner's models, passives,
temperature and both supplies.

6. Bias dead from zero supplies
-------------------------------

With AVDD, DVDD and IREF ramped together from zero, the landed bias stayed in
its zero-current state at every corner and for both ramps: the startup bench
(``signoff sim signoff/myscad.toml startup``, 255 unit stacks as load) read
the full-scale current 10 us after the ramp as 0.5 to 350 nA. The table gives
that run on the landed bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - Error (LSB)
     - VBC at the end (V)
     - VBN at the end (V)
   * - tt
     - 1 us, 100 us
     - 254.88, 254.88
     - 0.018, 0.019
     - 0.894, 0.975
   * - slow
     - 1 us, 100 us
     - 254.68, 254.68
     - 0.013, 0.013
     - 0.466, 0.467
   * - fast
     - 1 us, 100 us
     - 255.50, 255.41
     - 0.053, 0.256
     - 1.49, 1.73

VBC gates the cascodes of the input branch and of the copies that feed the
PMOS mirror, and VBC is made from that mirror's current, so zero current is a
stable state. Every earlier bench started from an operating point, which finds
the live state. The bias now has a start-up follower (``XSTART``, a low-Vt
NMOS from AVDD to VBC gated by IREF): while the loop is dead the IREF pin
rises towards AVDD and the follower lifts VBC until the loop carries the
current, and in the live state its gate sits more than 1 V below threshold.
The startup bench's ideal 80 uA source drove the pin of the dead bias to
about 95 V, where the transient stopped, so the bench gives the reference the
compliance of a PMOS source (full current up to 0.2 V below AVDD).

7. Unit matching above its budget
---------------------------------

The first units bench (``signoff sim signoff/myscad.toml units --schematic
--samples 3 --seed 1``) read sigma(I)/I of the 255 units at 2.04 to 2.21% at
tt, 2.21 to 2.40% at slow and 1.91 to 2.07% at fast, against the plan's
budget of 2%; the INL that those currents gave reached 0.33 LSB. The plan had
sized M_CS at 2 um2 from the threshold term alone, at 0.25 V of overdrive; at
the slow corner the overdrive is lower and the current factor's own mismatch
adds to it. M_CS is now w=1.5 l=3 (4.5 um2), in the unit cell, the bias
stacks, the dummies and the drawn tile. The aspect of 1/2 keeps the overdrive,
VBN and the headroom where they were. The same bench then read 1.17 to 1.50%
and an INL of 0.21 LSB at most (MYSCAD corners and mismatch, section 1).

8. Operating point of the code sweep
------------------------------------

The first units bench swept the code through a DC sweep of 256 points, with
behavioural sources setting the row ends and column lines from the code. With
``floor()`` in the sources, or with the sources straight on the lines, the
operating point search failed and ngspice fell back on a transient operating
point from zero supplies, which found the bias's zero-current state. With
comparisons and 50 ohm drivers it converged, but every code needed gmin
stepping, about 5 s a point and 20 minutes a run. The bench now holds code
255 and reads each cell's cascode current at one operating point, 17 s a run.
The DC code drive (``benches/stimulus/static_code.inc``) is kept for static
codes.

9. Probes lost in the extracted tile
------------------------------------

With the tile's layout key set, the string and settle benches stopped with
"no such vector" on ``v(xdac.xarray.xt33.xr3.node2)``: the extracted tile is
flat and names that net ``xr3_node2``, and the sign-off mapped no
schematic-style probe through the nested array and top. The two benches now
probe the extracted names, so they read the drawn tile and fail on
``--schematic``.

10. Strobe and string coupling on the first drawn tile
------------------------------------------------------

On the first extraction the strobe feedthrough read 3.5 and 4.1 LSB at slow
and fast, and the settle bench's last exit came 130 ns after each step. IOUT
faced the strobe and column lines on adjacent metal layers, and the string
nodes coupled into VBN and the cells' source nodes. IOUT now runs in metal5
over a metal4 VSS plate and the other lines run between VSS guards; the
feedthrough reads 0.028 and 0.034 LSB and the rising step settles in 34.5 ns
at slow (MYSCAD design review, R9 and R10).

11. Reset release in the first frontend RTL
-------------------------------------------

The first ``rtl/frontend.sv`` cleared the code by opening the latch onto a
zero while RST_N was low. Released with CLK high, the latch closed in the same
instant as its data changed from zero to D, and Icarus kept D (code 0xA5 in
the case that was run), where the transistor latch, shut by reset and cleared
inside its loop, holds code 0. The latch now has an asynchronous clear and
stays shut during reset, and the flow maps it onto the kit's latch with a
reset (``flow/latch_map.v``).

12. First constraints of the frontend flow
------------------------------------------

The first run of the OpenROAD flow constrained the code inputs to arrive 5 ns
after the falling edge and the lines to be valid 20 ns before the rising edge,
which left nothing of the 25 ns half period for the latch and decoder: setup
slack read -3.18 ns at slow and -0.93 ns at fast. The plan budgets 22 ns of
data setup at the pins and 18 ns for the strings beyond the lines, and the
constraints now say that (``flow/constraint.sdc``), which leaves 4 ns for the
latch, decoder and line drivers. The string bench measures 12.3 ns for that
18 ns budget at slow.

13. Code sweep of the whole array in the model bench
----------------------------------------------------

The first cut of the model's command bench (``tools/model.tcl`` with
``benches/model_static.inc``) swept all 256 codes of the array in DC with the
strobe held on, to read the unit currents as the steps of the output current
in one run. Under the sign-off's start-up settings every code needed gmin
stepping, as in failure 8: 7 codes took 66 s of analysis and the whole sweep
would take about 40 minutes a run, against nine runs in CI. Smoother code
sources and more Newton iterations did not help, and a transient staircase
cost about 12 s a code. The bench now reads the 255 cascode currents at one
operating point at code 255, by their names in the extracted tile, and takes
the 16 loaded codes as operating points of their own in the same run; that
run took 79 s at slow.

14. Control sections in included files
--------------------------------------

The first runs of that form left every loaded code at full scale: each
``alter vcode dc = $code`` failed with "no assignment found", and the bench
read the failure as a pass, because its error pattern used ``\b``, which a
Tcl regular expression takes as a backspace. The kit's HSPICE mode reads "$"
as the start of a comment in an included file, so the control section now
stands in the deck that the bench writes, the delay measures stand outside a
control section, and the pattern uses ``\y``. The same runs read the strobe
delay as 103 ns, two clock periods late, since reset holds the strobe on and
the measure counted edges from the start; the strobe and release measures
now start after reset.

15. Frontend logic on the design's line loads
---------------------------------------------

With each line of the flow's constraint loaded as the design loads it (COL
0.15 pF, COLB 0.06 pF, ROW 0.04 pF, ROWB 0.025 pF, in place of 0.05 pF on
every line), the slow setup slack fell from 0.143 to -0.066 ns. The worst
path ran from an input latch through the hold buffers and a four-input OR
to ROWB[0]. The RTL latch now opens on STBB, the same signal that drives the
strobe pin, as the transistor latch follows the strobe's turn-off; the lines
then move only after the strobe is off, and the flow needs fewer hold buffers
ahead of the decode. The slacks are 0.165 and 0.327 ns at slow and 2.800 and
0.137 ns at fast, with no violation.

16. Strobe stage on its real line
---------------------------------

The frontend bench loaded each strobe line with four 180 fF sections, while
the array gives it 16 tiles of 127 fF (STB) or 111 fF (STBB) of extracted
wiring and cell gates with the runs between them, about 2.4 pF. Driving that
line, the stage sized for 0.72 pF met the strobe ordering but its
non-overlap at fast fell to 0.091 ns against 0.3 ns, because the busy delay
that keeps the latch shut was sized for 0.2 ns of line delay and STBB now
reaches the far cell about 0.6 ns after its pin. The output inverters went
from 10/5 to 30/15 um, their pre-driver and NOR gate grew by fanouts of four
and two, the busy delay went from three to five long-channel inverters, each
half now senses the other's pin through two inverters, and the latch phase
delay has 0.3 um channels. The bench now judges the ordering at the near and
the far cell, since the least lead is at the near cell and the least lag at
the far one.
