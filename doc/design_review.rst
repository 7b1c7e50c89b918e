..
   ----------------------------------------------------------------------------
   design_review.rst -- findings of the plan's review and their tests
   ----------------------------------------------------------------------------

MYSCAD design review
====================

1. Findings
-----------

The plan was reviewed before any circuit was drawn, by reviewers who worked
concrete failing cases through it. Each finding below names the case that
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
