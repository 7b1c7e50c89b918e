..
   ----------------------------------------------------------------------------
   accuracy.rst -- simulator tolerance and cost of the whole-DAC decks
   ----------------------------------------------------------------------------

MYSCAD simulation accuracy and cost
===================================

1. Set-up
---------

Every deck of a specification row simulates the whole DAC as transistors:
about 4,100 kit devices (2,304 in the 256 unit cells, 512 row-string
switches, 320 dummy sources, 532 in the frontend, 300 in the bias and 128 in
the side strings). The sign-off runs each deck with the kit's ngspice start-up
(``ngbehavior=hsa``, ``ng_nomodcheck``), one thread and the KLU solver. One
run holds about 3.1 GB, so the sign-off is run with six jobs on the 8-core,
23 GB machine.

2. Tolerance
------------

Each deck's reltol was found at tt by halving it from 8e-4 until its figures
moved by less than 0.05 LSB. These runs were made on the schematic tile by an
earlier form of ``tools/tolerance.tcl``, which ran each deck standalone from
the kit's ``tt`` library section; the 1e-4 column is the earlier sign-off run
at reltol 1e-4 named in section 4, which read the same decks through the
sign-off's own model set-up. ``make tolerance`` now runs the same matrix
through ``signoff sim``, with a configuration typed into build/ that differs
from ``signoff/myscad.toml`` only in its reltol; it was not run again in full.
The table gives each figure at each tolerance.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - reltol 8e-4
     - reltol 4e-4
     - reltol 1e-4
   * - function
     - error_lsb
     - 0.01812
     - 0.01813
     - 0.01813
   * - settle
     - up_ns, down_ns
     - 13.82, 6.02
     - 13.88, 6.08
     - 13.94, 6.18
   * - glitch (skew_ns 5)
     - band_127_128_lsb, band_63_64_lsb
     - 0.0707, 0.0360
     - 0.0717, 0.0364
     - 0.0786, 0.0391
   * - dsr
     - ripple_lsb
     - 0.02920
     - 0.02922
     - 0.02922
   * - supply
     - fullscale_shift_lsb
     - 0.08457
     - 0.08458
     - 0.08458
   * - feedthrough
     - max_lsb
     - 0.0753
     - 0.0711
     - not run
   * - power
     - total_mw
     - 2.862
     - 2.862
     - 2.862
   * - ramp (ramp_start 0)
     - min_step_lsb
     - 0.99997
     - 0.99997
     - 0.99997

Every figure moved by less than 0.05 LSB from 8e-4 to 4e-4 (the settling
times by less than 0.1 ns), so every deck runs at reltol 4e-4, one halving
past the point where its figures stopped moving. From 4e-4 to 1e-4 the glitch
figures moved by up to 0.007 LSB and the settling times by up to 0.1 ns. The
CI run at 4e-4 through the sign-off's own set-up read the same settle and
glitch figures at tt as the standalone runs at 4e-4.

The dsr deck with its DVDD sine set to 0 V is kept as a test
(``tests/dsr_quiet.tcl``) that must read 0.05 LSB or less at tt: it measures
what the simulator alone adds to the ripple figure.

3. Cost per cycle
-----------------

The cost of one 50 ns clock cycle of the whole DAC was read from ngspice's
statistics (``rusage all``) of the runs above, with up to seven other runs
sharing the machine. Set-up (netlist expansion and parsing) takes about 25 s
and the operating point about 15 s per run.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Time points per cycle
     - Iterations per cycle
     - Seconds per cycle
   * - settle, tt
     - 8e-4
     - 115
     - 477
     - 17.0
   * - settle, tt
     - 4e-4
     - 148
     - 602
     - 17.9
   * - settle, slow
     - 4e-4
     - 140
     - 575
     - 17.1
   * - function, tt
     - 8e-4
     - 133
     - 589
     - 19.8
   * - function, tt
     - 4e-4
     - 177
     - 765
     - 26.3
   * - glitch, tt
     - 4e-4
     - 169
     - 710
     - 21.3
   * - dsr, tt
     - 4e-4
     - 152
     - 625
     - 19.6
   * - supply, tt
     - 4e-4
     - 147
     - 592
     - 15.3
   * - feedthrough, tt
     - 4e-4
     - 147
     - 593
     - 15.7

The same cost was read again with the extracted tile in all 16 positions, from
the ``rusage all`` statistics that every whole-DAC deck now prints, on runs of
``signoff sim`` with up to five other runs sharing the machine. The table
gives those runs.

.. list-table::
   :header-rows: 1

   * - Run (extracted tile)
     - reltol
     - Time points per cycle
     - Iterations per cycle
     - Seconds per cycle
   * - settle, tt
     - 4e-4
     - 153
     - 658
     - 12.8
   * - settle, slow
     - 4e-4
     - 148
     - 619
     - 12.8
   * - function, tt
     - 4e-4
     - 179
     - 805
     - 16.4
   * - glitch (skew_ns 5), slow
     - 4e-4
     - 156
     - 654
     - 13.3

The extracted tile adds capacitors but no nodes, and it cost no more per
cycle than the schematic did; no bench was shortened or left out for it.

4. Benches and CI time
----------------------

The benches were sized in clock cycles from the cost above; no bench was left
out. The table gives the cycles of each run and how many runs the sign-off
makes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles a run
     - Runs
     - Notes
   * - function
     - 18.5
     - 3
     - 2 reset periods, 16 codes
   * - settle
     - 8.5
     - 3
     - reset, 255 three periods, 0 three periods
   * - glitch
     - 10.5
     - 6
     - 127 twice, 128, 127, 63 twice, 64, 63, at skew_ns -5 and 5
   * - glitch, own
     - 10.5
     - 2
     - D7 alone and D0 alone 5 ns late, slow, in ``tests/blocks.tcl``
   * - ramp
     - 35.5
     - 8
     - 33 codes from each ramp_start, tt only
   * - dsr
     - 24.5
     - 3
     - 2 settling periods, 20 sampled periods over one sine period
   * - supply
     - 10.5
     - 3
     - code 255 at AVDD 1.62 V, then 1.98 V
   * - power
     - 24.5
     - 1
     - 22 random codes, tt only
   * - feedthrough
     - 8.5
     - 3
     - code 127 held
   * - string
     - 3.5
     - 3
     - code 0 to 255
   * - frontend
     - 259
     - 3
     - frontend alone, all 256 codes
   * - startup
     - ramp and 10 us
     - 6
     - bias and its load alone, ramp_us 1 and 100
   * - tile_units
     - operating points
     - 3
     - the extracted tile alone, each cell on through its own string
   * - model
     - 3.5, then 17 operating points
     - 9, and 4 for its fault
     - the step first, then the operating points from its bias, then the
       model in Icarus, three seeds at each corner; the fault runs two seeds
       at tt on a clean and a faulted copy

The CI run of 2026-12-24 on the commit that brought the extracted tile into
every whole-DAC bench (``.ci/run`` on a clean clone with an empty HOME, six
sign-off jobs) took 63 minutes in all: 14 minutes for drawing the tile and the
project's own tests, 48 minutes (2,901 s) for the converter's sign-off of 33
runs, and one minute for the tile's sign-off. Logic compilation and an
OpenROAD run shared the machine during part of it. That is inside the
120-minute limit but twice the 30-minute aim. The ngspice logs of the run give
the split: the eight ramp runs took 850 to 944 s each, 7,360 s of the 13,900
core-seconds of the sign-off, and a whole-DAC cycle cost 26 to 29 s with six
runs side by side against 13 to 16 s alone (section 3). An earlier run on the
schematic tile took 26 minutes; the whole rise from it was not split between
the tile, the new benches and the load of the machine. A second clean-clone
run, with the logic bench, the OpenROAD flow of the logic and three planted
faults added, took 62 minutes: the converter's sign-off took 2,804 s and its
faults check 56 s, and the tile's faults check 9 s.

The CI run of commit 24bce69 on 2026-12-24, with the model bench and its
planted fault added, took 118 minutes, two inside the limit. Drawing the
tile, the netlists and the project's own tests took about 15 minutes, the
converter's rows 3,878 s and its faults check 2,232 s, and the tile's
sign-off about a minute. The model bench's ngspice runs took 92 to 348 s for
the 17 operating points and 194 to 241 s for the transient, about 8 minutes a
run. The faults check gives each of the three faults a third of the six
jobs, so the nine model runs of the array fault ran two at a time and set
its length. The eight ramp runs took 1,058 to 1,120 s each.

The CI run of commit 88fb9bb on 2026-12-25, with the cheaper decks of
section 5, the model bench started from a known state and each planted fault
on its shortest run, took 49 minutes and 178.3 core-minutes on the 8-core
machine with four jobs, as ``.ci/run`` printed them at its end (the CPU time
of all its children). Drawing the tile, the netlists and the project's own
tests took about 13 minutes, the converter's rows 2,070 s, its faults check
258 s, and the tile's sign-off under a minute. An earlier run of the same
benches with six jobs, but with the ramp at reltol 8e-4, took 47 minutes;
its ramp runs cost 606 to 740 s of CPU each against 360 to 385 s at four
jobs and 1.6e-3, and its rows 202 CPU minutes by ngspice's timers against
131. Whole-DAC runs are bound by memory bandwidth: a ramp run took 37 ms of
CPU an iteration with six runs side by side and 28 ms with four, so six jobs
bought about an eighth more throughput for a third more CPU, and the job
count stops at four.


5. Cheaper decks
----------------

Five decks read their figures only where the output has settled: function,
ramp, dsr and supply sample it once a period, and power averages the supply
currents over whole periods. They run at reltol 8e-4 (the ramp at 1.6e-3)
with time steps of up to 5 ns (``tran 1n T 0 5n``), where ngspice otherwise takes the 1 ns print
step as its largest step and spends about one point a nanosecond between the
clock edges. The ramp's data sources also put PWL corners only where a bit
toggles: ngspice cuts its step after every corner, and the earlier sources
had corners on all eight bits every period, because their levels were
expressions of ramp_start. The two typed source files give the same levels
at every 0.25 ns for all eight ramp_start values; that was compared outside
CI by evaluating both files.

The table gives each figure and the transient's Newton iterations before and
after, from runs of ``signoff sim`` at tt and slow on the extracted tile with
the circuit of commit 683e73c (before the strobe stage was resized), outside
CI. Every figure in LSB moved by less than 0.005 LSB, against the 0.05 LSB
allowed, the power by 0.07%, and the iterations fell by 30 to 37%. The ramp
then went one doubling further, to reltol 1.6e-3: its smallest step moved by
0.001 LSB against 8e-4, so 1.6e-3 meets the rule of section 2 (a halving
moves the figure by less than 0.05 LSB), and its iterations fell by another
25%. The ramp runs at 1.6e-3; the other four decks stay at 8e-4.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Figure
     - reltol 4e-4, 1 ns
     - reltol 8e-4, 5 ns
     - Iterations before
     - Iterations after
   * - function
     - tt
     - error_lsb
     - 0.05297
     - 0.04905
     - 14,890
     - 9,434
   * - function
     - slow
     - error_lsb
     - 0.04236
     - 0.04092
     - 14,317
     - 9,989
   * - ramp (ramp_start 224, new sources)
     - tt
     - min_step_lsb
     - 0.99913
     - 0.99914
     - 27,183
     - 17,717
   * - ramp (ramp_start 224, new sources)
     - slow
     - min_step_lsb
     - 0.99923
     - 0.99926
     - 25,660
     - 17,841
   * - ramp (ramp_start 224, new sources), reltol 1.6e-3
     - tt
     - min_step_lsb
     - 0.99913
     - 0.99819
     - 27,183
     - 13,310
   * - ramp (ramp_start 224, new sources), reltol 1.6e-3
     - slow
     - min_step_lsb
     - 0.99923
     - 0.99900
     - 25,660
     - 13,433
   * - dsr
     - tt
     - ripple_lsb
     - 0.04443
     - 0.04446
     - 16,409
     - 10,394
   * - dsr
     - slow
     - ripple_lsb
     - 0.04701
     - 0.04705
     - 14,564
     - 10,145
   * - supply
     - tt
     - fullscale_shift_lsb
     - 0.08506
     - 0.08505
     - 6,794
     - 4,303
   * - supply
     - slow
     - fullscale_shift_lsb
     - 0.06844
     - 0.06845
     - 6,194
     - 4,119
   * - power
     - tt
     - total_mw
     - 3.2158
     - 3.2181
     - 19,775
     - 12,966

The settle and glitch decks read a crossing or an excursion between time
points and keep reltol 4e-4 and the 1 ns step. On the settle deck at tt a
2 ns largest step moved ``down_ns`` by 0.40 ns, and at slow reltol 8e-4
moved ``up_ns`` by 0.09 ns and ``delay_up_ns`` by 0.10 ns, at the 0.1 ns
allowed. Gear integration took 34% more iterations than the trapezoidal rule
there, and a larger Newton limit per time point (itl4) changed nothing, since
every rejected point was rejected for its truncation error.

6. Cost of each run
-------------------

The table gives the wall and CPU time of each bench's runs in the CI run of
commit 88fb9bb named in section 4, from ngspice's own timers in each run's
log: its elapsed time as wall time, and its netlist loading, expansion,
parsing and analysis times as CPU time. ``make cost-table``
(``tools/cost.tcl``) makes it from the sign-off's run folders. The model
bench's two ngspice runs are added up; its Icarus runs, the logic bench and
the flow run no ngspice, and the startup deck prints no statistics, so those
have no time here. The block benches of the project's own tests and the runs
of the faults check are not in these folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall a run (s)
     - CPU a run (s)
     - CPU in all (min)
   * - function
     - 3
     - 230 to 236
     - 232 to 239
     - 11.8
   * - settle
     - 3
     - 135 to 141
     - 137 to 143
     - 7.0
   * - glitch
     - 6
     - 179 to 218
     - 182 to 221
     - 19.9
   * - ramp
     - 8
     - 358 to 382
     - 360 to 385
     - 50.1
   * - dsr
     - 3
     - 264 to 291
     - 266 to 294
     - 13.8
   * - supply
     - 3
     - 121 to 127
     - 124 to 130
     - 6.4
   * - power
     - 1
     - 338
     - 341
     - 5.7
   * - model
     - 9
     - 109 to 124
     - 105 to 114
     - 16.5
   * - startup, logic, flow
     - 6, 1, 1
     - not timed
     - not timed
     - not timed
   * - All timed runs
     - 
     - 
     - 
     - 131.1

The rest of the 178.3 core-minutes went to the block benches and the dsr deck
with a 0 V sine in the project's tests (about 13 minutes of wall time at
four jobs), the faults check (two start-up runs of the bias alone and four
model runs), the start-up rows, the logic bench and flow, the tile's drawing
and sign-off, and the project's Tcl tests.

