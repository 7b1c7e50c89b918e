..
   ----------------------------------------------------------------------------
   design_review.rst -- findings of the plan's review and their tests
   ----------------------------------------------------------------------------

MYSCAD design review
====================

1. Findings
-----------

The plan was reviewed before any circuit was drawn, by reviewers who worked
concrete failing cases through it. R8 comes from the start-up run of the
landed bias, R9 to R13 from reading the drawn tile's floorplan and from the
extracted runs that each row names, and R14 from a whole-converter run on the
extracted tile with the clock parked. Q3, Q4, Q5 and Q9 come from the
review of the plan after the specification was signed off, which read the
landed design and ran whole-DAC cases on it. Each finding below names the case that
fails, its severity, the fix built into the blocks and the run that covers it.
Bench names are those of ``signoff/myscad.toml``; a run named "own" has no
locked row and prints its figures beside the sign-off rows.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 0 through NOR2 predecoders into NOR2 final decoders selects nine
       columns and rows, about 85 LSB at code 0.
     - Fails the function rows.
     - The active-high NOR2 predecode lines meet in NAND2 final decoders, with
       drivers for both polarities.
     - Bench ``frontend`` (own, all 256 codes, ``codes_onehot``), then
       ``function``.
   * - R2
     - With the store on M_SW's gate, the strobe-off charge of 128 on cells
       passes through M_SW and the cascode to IOUT: 0.5 to 2.9 LSB at slow.
     - Fails both glitch rows.
     - The strobe samples the string onto a small store inverter that drives
       M_SW and the keepers from the rails; the PMOS half of every strobe gate
       turns on first and off last, ordered by a handshake in the frontend.
     - Bench ``feedthrough`` (own, code 127, ``max_lsb`` against 0.2 LSB),
       bench ``frontend`` (``stb_lead_on_ns``, ``stb_lag_off_ns``), then
       ``glitch``.
   * - R3
     - A bench reference returned to AVDD and uncascoded scale-up copies from
       AVDD move full scale by 0.6 to 9 LSB across 1.62 to 1.98 V.
     - Fails analog_supply.
     - The reference's 10 Mohm returns to VSS; every scale-up copy from AVDD is
       cascoded; VBN may move 85 uV across AVDD.
     - Bench ``bias`` (own, ``vbn_shift_uv``), then ``supply``.
   * - R4
     - The default reltol of 1e-3 allows 1.7 mV on IOUT, more than the 0.25
       and 0.5 LSB rows; the CPU budget was 2.5 to 6 times low.
     - Rows read numerical noise; CI time.
     - Each deck's tolerance is set by halving reltol until its figures move by
       less than 0.05 LSB; the cost per cycle is measured and the benches are
       sized from it.
     - MYSCAD simulation accuracy and cost, section 2; the ``dsr`` deck
       with a 0 V sine (``tests/dsr_quiet.tcl``).
   * - R5
     - Each cascode turning on draws about 0.7 fC from VBC, 0.2 pC on a
       full-scale step, which dips VBC and drops M_CS into triode.
     - Threatens settling and power margins.
     - VBC carries about 12.7 pF of MIM capacitance and is set by a replica
       that tracks the sources' saturation voltage.
     - Bench ``settle`` (``vbc_least_v``, ``vbn_least_v``,
       ``far_source_least_v``).
   * - R6
     - Minimum regular-Vt string gates are nearly off at mid-rail at slow; the
       stand-in settled in about 75 ns on 0 to 255.
     - Fails settling_rise and function at slow.
     - String and side switches are low-Vt transmission gates (row 1/2 um,
       side 2/4 um); the function bench enters 255 and 191 from lower rows.
     - Bench ``string`` (own, ``path_90_ns`` against 18 ns at slow), then
       ``settle`` and ``function``.
   * - R7
     - The keeper swings each source drain by about 1.4 V through its
       gate-drain overlap and pulls VBN down on 0 to 255; the strobe-off kick
       was the last exit from the band.
     - Puts the 20 ns stretch out of reach.
     - R2's store inverter removes the strobe-off kick; the settle bench counts
       every exit from the band, strobe edges included.
     - Bench ``settle`` (``up_ns`` with ``vbn_least_v`` beside it).
   * - R8
     - AVDD, DVDD and IREF ramped from zero: VBC gates the cascodes that
       carry the current from which VBC is made, so the bias stays in its
       zero-current state (full scale 0.5 to 350 nA 10 us after the ramp at
       every corner).
     - Fails bias_startup; a dead converter at power-up.
     - A start-up follower from AVDD to VBC gated by IREF, which rises
       towards AVDD only while the loop is dead; live, its gate is more than
       1 V below threshold.
     - Bench ``startup`` (row bias_startup, both ramps at every corner).
   * - R9
     - The first drawn tile coupled IOUT to STB and STBB by 0.49 and
       0.57 fF per tile and to each column line by about 0.3 fF, all on
       adjacent metal layers: 10 fF over 16 tiles puts about 18 fC on the
       output pad at every strobe edge. The feedthrough bench read 3.5 and
       4.1 LSB at slow and fast on that extraction.
     - Fails both glitch rows and both settling rows.
     - IOUT runs only in metal5 over a metal4 VSS plate; VBN and VBC sit in
       slots of a metal3 VSS band; the strobe and string lines run in
       metal3 between VSS guards. Per tile IOUT now couples 0.003 fF or less
       to every strobe, column and string line.
     - Bench ``feedthrough`` (own, 0.2 LSB at slow and fast, 0.028 and
       0.034 LSB on the extracted tile); the couplings are read from the
       netlist of ``signoff extract signoff/tile.toml tile``; then
       ``glitch`` and ``settle``.
   * - R10
     - At code 255 the next code's data change flips all 256 string nodes
       while the strobe is off. On the first drawn tile each node coupled
       0.035 fF to VBN and 0.1 fF to its cell's source node, which moved the
       output by 1.5 to 2.6 uA for 20 ns before the next edge; the settle
       bench's last exit came 136 ns after the rising step.
     - Fails settling_rise.
     - The string runs in metal3 with VSS shields beside its riser: 0.007 fF
       to VBN and none to the cell nodes per node.
     - Bench ``settle`` (34.5 ns at slow and 34.9 ns at tt on the extracted
       tile, against 40 ns).
   * - R11
     - Every M_CS conducts 4 uA whatever the code, so 1.02 mA flows in the
       VSS straps at every code and the drop along the array is static. With
       the first tile's metal3 VSS spines (about 0.55 ohm a tile height) a
       tile column fed from one end rises by about 0.35 mV at its far end:
       a 0.28% current gradient along the raster order and about 0.09 LSB of
       INL. The capacitance-only extraction never simulates it.
     - Eats INL margin (budget 0.5% gradient).
     - The metal4 VSS plate over the whole tile is about 0.03 ohm a tile
       height, so the same column rises by about 20 uV (0.015%, under
       0.01 LSB). VBN carries no DC current and has no static drop.
     - Estimate from the kit's sheet resistances (metal3 and metal4
       0.047 ohm per square) and the unit currents, not simulated; the
       tile's own row tile_unit_spread (0.003%) covers one tile.
   * - R12
     - The drawn tile joins VBN and VBC to its neighbours only along their
       vertical spines, so the four tile columns of the array meet only at
       the array's edge; the netlist of the array ties all 16 tiles to one
       VBN and one VBC.
     - A bias line open in the drawn array unless its edge strap is drawn.
     - The array's edge strap ties the columns; the array is not drawn yet.
     - None yet; the array layout is not built.
   * - R13
     - The rising full-scale step settles in 34.5 to 36.3 ns on the extracted
       tile against 13.9 ns on the first schematic. The keepers swing every
       switching source's drain by about 1.4 V (1.76 to 0.40 V at tt); the
       gate-drain overlap of the switching sources pulls VBN from 0.819 V
       down to 0.808 V, 11.4 mV, 8 ns after the edge, and VBN recovers with
       its decoupling over the diode's conductance, 7.0 ns to 1/e of the dip
       at tt. At 1.6 to 2 LSB a mV of VBN the output reaches the 0.5 LSB band
       only when the dip is down to about 0.25 mV, near 35 ns. The strings
       and the strobe are not the cause: the half step is 9.3 ns after the
       edge at tt.
     - Leaves 5 ns of the 40 ns settling limit; misses the 20 ns stretch.
     - None in this design: the steering cell of the plan, which holds the
       source drains still, is the remedy.
     - Bench ``settle`` (``vbn_least_v``, ``delay_up_ns`` beside ``up_ns``);
       the dip, its time and its recovery were read from the VBN waveform of
       one settle run at tt on the extracted tile, outside CI.
   * - R14
     - At fast, CLK parked low with a new code at the pins: the output
       reaches that code within 3 us, with no edge.
     - Code lost.
     - None in the circuit; CLK must keep running (datasheet, section 3.1).
     - No bench; one run outside CI.
   * - Q3
     - The glitch band opened 0.5 ns before the loading edge, so the interval
       with CLK low, in which the skewed bits move the predecoders and the
       strings, was never judged, and both skews gave the same figure.
     - Glitch rows judged on the wrong window.
     - Each carry's band runs from the falling edge that opens the latch to
       the sample point of the loading period, in both directions; the
       locked figure is the worst of the two and each direction is printed on
       its own. The late bits change exactly at the 22 ns setup, the others
       5 ns earlier.
     - Bench ``glitch`` (rows glitch_127_128 and glitch_63_64 at skew_ns -5
       and 5, 0.105 LSB at worst, the falling direction); own runs with D7
       alone and D0 alone 5 ns late at slow in ``tests/blocks.tcl``;
       ``tests/measure.test``.
   * - Q4
     - The model's 0 to 255 step settled in about 15 ns against 34.5 to
       36.3 ns on transistors, and the datasheet gave the model's fitted cell
       constants as the output's 10 to 90% times.
     - The model misleads as a system view.
     - The model bench steps the converter from 0 to 255 and back in its own
       run. The model's cells switch after the delays measured there, VBN is
       kicked by the switching cells and recovers with the time constant of
       the same run, and every unit follows VBN by the sources' gm over I.
       The datasheet's step times come from the settle bench's transistor
       waveforms.
     - Bench ``model`` (project rows model_step_delay and
       model_step_settle, 2 ns at every corner and seed, 0.42 and 1.30 ns at
       worst); ``tests/model.test`` and ``tests/model_bench.test``.
   * - Q5
     - The flow loaded every row and column line with 0.05 pF against about
       0.15 pF on COL, 0.06 pF on COLB and 0.04 pF on ROW, and the strobe
       stage was sized for a 0.72 pF line against about 2.4 pF.
     - Slack and strobe timing read on light loads.
     - Each line is loaded as the design loads it (ROWB 0.025 pF,
       estimated). The slow setup slack went to -0.066 ns, so the RTL latch
       now opens on STBB. The frontend bench drives the real line of 16 tile
       sections and judges the near and the far cell; the stage failed
       non-overlap at fast there and was resized (failure notes 15 and 16).
     - Bench ``flow`` (rows flow_setup_slow to flow_hold_fast); bench
       ``frontend`` (own, ``stb_lead_on_ns``, ``stb_lag_off_ns``,
       ``nonoverlap_ns`` at tt, slow and fast, ``clk_to_latch_open_ns``
       printed).
   * - Q9
     - CI took 118 of its 120 minutes on 8 cores, about 700 core-minutes, so
       no further block could land, and a machine of 2 cores would not
       finish.
     - Stops every later landing.
     - The ramp's sources put PWL corners only where a bit toggles; the five
       decks read once a period run at reltol 8e-4 with 5 ns steps; the model
       bench's operating points start from a known state; each planted fault
       runs the shortest bench that shows it; the job count follows the
       machine's cores and memory; ``.ci/run`` prints its wall minutes and
       core-minutes.
     - ``.ci/run`` (``ci minutes``, ``ci core-minutes``: 49 and 178.3 in the
       CI run of commit 88fb9bb); MYSCAD simulation accuracy and cost,
       sections 4 to 6.
