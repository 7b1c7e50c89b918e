# MYSCAD

MYSCAD is an 8-bit, 20 MS/s current-output video DAC on SKY130 (sky130A). It
converts by sequential current selection: 255 identical cascoded NMOS unit
cells of 4 uA sit in a 16 by 16 array and are switched on in raster order by a
two-dimensional linear string decoder, so code n has exactly cells 0 to n-1 on
and one code step moves one cell. The converter is monotonic by construction
and has no major-carry glitch. Full scale is 1.02 mA into 250 ohm to AVDD, so
one LSB is 1 mV at the output.

## 1. Block diagram

```
            +-----------+  COL/COLB[15:0]                        +------------------------+
 D[7:0] --->|           |--------------------------------------->|                        |
 CLK ------>| frontend  |  ROW/ROWB    +-------------+  L[15:0]  |  array                 |
 RST_N ---->|           |------------->| side_string |---------->|  16 tiles of 4x4 cells |---> IOUT
            |           |  STB/STBB    +-------------+  R[15:0]  |  row string switches   |
            +-----------+--------------------------------------->|  strobe and store      |
 IREF ----> bias (wide-swing cascode mirror) ------- VBN, VBC ------------->+------------------------+
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file:
`side_string`, `unit_cell`, `tile`, `bias` and the top `dac`. Three netlists
are typed by short scripts and committed beside them, each saying so in its
header: `spice/frontend.spice` by `tools/frontend.tcl`, `spice/array.spice`
(16 tiles with the estimated wire loads between them) by `tools/array.tcl`,
and the units bench `benches/units.sp` by `tools/units.tcl`; the data sources
in `benches/stimulus/` come from `tools/stimulus.tcl` and
`tools/static_code.tcl`.

The tile is drawn by `layout/tile.tcl` from the kit's device generators in
Magic (`make layout`): 16 unit cells in one orientation with their string
switches and a ring of 20 dummy sources, IOUT in metal5 over a metal4 VSS
plate. It is 76.9 by 51.9 um, so the array of 16 tiles is about 0.064 mm2
before its edge straps (reported, not bound). Its extracted netlist stands in
all 16 tile positions of every whole-DAC bench.

![tile layout](doc/tile_layout.png)

## 2. Results

The figures below come from the CI run of commit 88fb9bb on 2026-12-25
(`.ci/run` on a clean clone with an empty HOME), in which `signoff run
signoff/myscad.toml` ended `SIGNOFF PASS` with every row met and nothing in
`signoff/pending`. "Extracted tile" means the whole converter as transistors
with the drawn tile extracted in all 16 positions, and the frontend, the side
strings and the bias as schematic transistors with estimated wire loads. The
start-up row simulates the bias alone. "Model" means the real-number model
fed by that corner's own simulation of the same converter, and for the rows
with three fixed seeds the worst seed is given. The datasheet
(`doc/datasheet.rst`) holds the same table with the timing, power and plots.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| function_tt, function | function.error_lsb | 1 LSB | 0.042 | 0.031 | 0.053 | extracted tile |
| settling_rise | settle.up_ns | 40 ns | 33.5 | 32.2 | 35.2 | extracted tile |
| settling_fall | settle.down_ns | 40 ns | 10.0 | 11.1 | 9.5 | extracted tile |
| glitch_127_128, skew_ns -5 and 5 | glitch.band_127_128_lsb | 0.5 LSB | 0.105, 0.105 | 0.097, 0.098 | 0.091, 0.096 | extracted tile |
| glitch_63_64, skew_ns -5 and 5 | glitch.band_63_64_lsb | 0.5 LSB | 0.104, 0.104 | 0.092, 0.092 | 0.086, 0.085 | extracted tile |
| transfer, eight eighths | ramp.min_step_lsb | 0 LSB or more | 0.9992 |  |  | extracted tile |
| digital_supply_rejection | dsr.ripple_lsb | 0.25 LSB | 0.044 | 0.047 | 0.044 | extracted tile |
| analog_supply | supply.fullscale_shift_lsb | 0.5 LSB | 0.085 | 0.068 | 0.107 | extracted tile |
| bias_startup, ramp_us 1 and 100 | startup.fullscale_error_lsb | 0.5 LSB | 0.0001, 0.0001 | 0.043, 0.0001 | 0.0001, 0.0001 | schematic bias |
| power | power.total_mw | 5 mW | 3.20 |  |  | extracted tile |
| dnl, 3 seeds | model.dnl_lsb | 0.5 LSB | 0.040 | 0.044 | 0.036 | model |
| inl, 3 seeds | model.inl_lsb | 1 LSB | 0.267 | 0.291 | 0.248 | model |
| model_agreement, 3 seeds | model.agreement_lsb | 0.25 LSB | 0.026 | 0.025 | 0.025 | model against extracted tile, static output at the function bench's 16 codes |
| model_step_delay, 3 seeds (project row) | model.step_delay_error_ns | 2 ns | 0.42 | 0.36 | 0.41 | model against the same run's transistors, 0 to 255 and back |
| model_step_settle, 3 seeds (project row) | model.step_settle_error_ns | 2 ns | 1.05 | 1.30 | 0.99 | model against the same run's transistors, 0 to 255 and back |
| logic_bench | logic.failures | 0 | 0 |  |  | RTL and model in Icarus |
| logic_reset | logic.unknown_outputs | 0 | 0 |  |  | RTL in Icarus |
| flow_violations | flow.violations | 0 | 0 |  |  | OpenROAD, sky130hd |
| flow_setup_slow, flow_hold_slow | flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | 0 ns or more |  | 0.165, 0.327 |  | ss_n40C_1v60, 5% derate, design loads |
| flow_setup_fast, flow_hold_fast | flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | 0 ns or more |  |  | 2.800, 0.137 | ff_n40C_1v95, 5% derate, design loads |
| settling_rise_stretch | settle.up_ns | 20 ns, stretch | 33.5 | 32.2 | 35.2 | extracted tile, missed |
| settling_fall_stretch | settle.down_ns | 20 ns, stretch | 10.0 | 11.1 | 9.5 | extracted tile |
| sfdr_stretch, 3 seeds | model.sfdr_dbc | 50 dBc or more, stretch | 64.4 | 63.7 | 65.1 | model |

Each glitch figure is the worst of the carry's two directions, judged from
the falling edge that opens the latch to the sample point of the loading
period; in every run the falling direction (128 to 127, 64 to 63) is the
worse. The rising step misses the 20 ns stretch row. The design review keeps
the cause as finding R13 (`doc/design_review.rst`): the keepers swing the
source drains by about 1.4 V, the overlap of the switching sources pulls VBN
down by 10 to 14 mV, and VBN recovers with a time constant near 6.3 ns; the
strings are not the cause. The mismatch runs of the unit currents, of the function bench and
of the extracted rows without samples are in `doc/corners.rst`, from an
earlier design (before the strobe stage was resized).

The real-number model (`model/dac_model.sv`) takes its parameters from the
model bench (`tools/model.tcl`), which runs once for each corner and fixed
seed. Its first ngspice run steps the whole converter from 0 to 255 and back
and gives the strobe, string and switching delays, the kick of VBN and its
recovery. A second run on the same draw starts from the bias's operating
point of the first, reads the 255 unit currents by their cascodes in the
extracted tile at code 255, with IOUT held at mid-scale, and the loaded
output at the function bench's 16 codes. The model then runs in Icarus for
the transfer over all 256 codes, a 4,096-sample record of a 1.001 MHz
full-scale sine, and the same two steps, whose delay to half step and
settling to 0.5 LSB must lie within 2 ns of the transistors' (the project
rows model_step_delay and model_step_settle on `model.step_delay_error_ns`
and `model.step_settle_error_ns`; a goal can bound only the figures of the
run's rows). The model's VBN kick, its recovery and the units' gm over I
come from the same run's step.

The frontend logic is also written as synthesizable SystemVerilog
(`rtl/frontend.sv`), the view for the SoC team's flow, while the whole-DAC
benches keep the transistor frontend. `tests/blocks.tcl` holds the RTL's lines
against the transistor frontend's one-hot table for all 256 codes at each
corner. The flow's constraints give the code 22 ns of setup at the pins and
the strings 18 ns beyond the lines, as the MYSCAD architecture, section 4,
budgets them (`flow/constraint.sdc`).

The code must be at the pins 22 ns before the rising edge and may change
1 ns after it. CLK must keep running, since the cells hold the code
dynamically and lose it within microseconds with the clock parked. The runs
of `make timing`, on the frontend of 2026-12-24
before its strobe stage was resized, showed settling within 40 ns with only
10 ns of setup, and a hold time between 0.05 and 0.25 ns, at slow and fast.
In the CI run above, the delay from the rising edge to half of the
full-scale step is 7.9 ns at tt and 8.9 ns at slow, and the output's 10 to
90% rise takes 4.2 to 4.4 ns (datasheet, section 3.2, from the settle
bench's transistor waveforms). The run of `make dsr-sweep` showed the output
ripple from 50 mV on DVDD growing in proportion to its frequency, from
0.046 LSB at 1.03 MHz to 0.469 LSB at 9.74 MHz (datasheet, section 6, on the
design of 2026-12-24).

Four planted faults are listed (`tests/faults/`), each aimed at the shortest
run that shows it, and the faults checks of the same CI run caught each of
them. A slip in the bias start-up circuit left the bias dead, 255 LSB short of
full scale in one run of the start-up bench at tt; crossed column buses
in the array netlist moved model_agreement to 4.0 LSB in a run of the model
bench at tt with two seeds; a wrong row index in the frontend RTL gave the
logic bench 5,184 failures; and a narrowed string wire in the tile's layout
script failed the tile's DRC. With the faults caught and nothing pending,
`signoff run signoff/myscad.toml` ended `SIGNOFF PASS`. The tile's own
sign-off (`signoff run signoff/tile.toml`) also ended `SIGNOFF PASS`, with
zero DRC errors, an LVS match, and a spread of its 16 unit currents of
0.003% against the 0.5% budget of the systematic gradient.

`.ci/run` prints its wall time and the CPU time of all its children at its
end. The CI run above took 49 minutes and 178.3 core-minutes on the
8-core machine with four jobs, against the budget of 50 minutes and 200
core-minutes that lets a 2-core machine finish inside CI's 120 minutes. The
cost of each bench's runs is in `doc/accuracy.rst`, section 6, from the same
run (`make cost-table`).

The block benches of the design review run through `signoff sim` in
`tests/blocks.tcl` during `make check`, with the corner's models, passives,
temperature and supplies, and are held to the bounds of the review. This table
gives their figures from the same CI run; the feedthrough and string benches
simulate the extracted tile, the frontend and bias benches their schematics.

| Bench | Figure | Bound | tt | slow | fast |
|---|---|---|---|---|---|
| frontend | codes_onehot, codes_distinct (of 256) | 256 | 256, 256 | 256, 256 | 256, 256 |
| frontend | stb_lead_on_ns | 0.2 ns or more | 0.64 | 1.11 | 0.46 |
| frontend | stb_lag_off_ns | 0.2 ns or more | 0.63 | 1.09 | 0.44 |
| frontend | nonoverlap_ns | 0.3 ns or more | 0.53 | 0.75 | 0.43 |
| frontend against rtl/frontend.sv | rtl_matches (of 256) | 256 | 256 | 256 | 256 |
| bias | vbn_shift_uv | 85 uV or less | 7.9 | 8.8 | 18.7 |
| feedthrough | max_lsb | 0.2 LSB or less | | 0.055 | 0.063 |
| string | path_90_ns | 18 ns or less | | 12.2 | |
| glitch, D7 alone 5 ns late | band_127_128_lsb, band_63_64_lsb | 0.5 LSB or less | | 0.096, 0.094 | |
| glitch, D0 alone 5 ns late | band_127_128_lsb, band_63_64_lsb | 0.5 LSB or less | | 0.096, 0.092 | |
| dsr with a 0 V sine | ripple_lsb | 0.05 LSB or less | 0.0028 | | |

The frontend bench drives each strobe line as the array loads it, 16 tile
sections of the extracted tile's strobe wiring and cell gates with the runs
between them, and judges the strobe ordering at the nearest and the farthest
cell. It also prints the delay from the falling clock edge to the opening of
the input latch, which follows the strobe's turn-off on those lines. The
architecture budgets it at 2 ns at slow; runs of the frontend bench through
`signoff sim` at each corner, outside CI on 2026-12-25 with the schematic
frontend, read 2.62 ns at tt, 4.06 ns at slow and 1.99 ns at fast, so at slow
the strings get about 2 ns less of the low phase than that budget assumes. The settle and function rows still pass
at slow; buffering the strobe per tile row is the remedy of the plan, not
built yet.

## 3. Use

Two commands set up and run the main job (the function bench at the typical
corner), then build everything and pass the tests:

```
make
make check
```

`make check` draws the tile, rebuilds the typed netlists and checks them
against the committed ones, runs the project's own tests (`tests/measure.test`
and `tests/units.test` for the measurement script, `tests/tile_units.test` for
the tile bench's script, `tests/cases/frontend_edges.tcl` for the frontend
bench's edge search, `tests/linearity.test` for the DNL, INL and SFDR
measurement, `tests/frontend_rtl.test` for the comparison of the frontend RTL
with the frontend bench's one-hot table, `tests/model.test` and
`tests/model_bench.test` for the model and its bench, `tests/cost.test` for
the run cost table, `tests/flow.test` for the flow's report reading, `tests/dsr_quiet.tcl` for the dsr deck with a 0 V sine,
`tests/blocks.tcl` for the block benches of the design review, which also
holds the RTL's lines against the table of each frontend run) and then
`signoff run` on every configuration in `signoff/`. `.ci/run` installs
what it uses and calls `make check`. Every bench, the block benches and the
studies included, runs through `signoff sim` or `signoff run`. Outside CI,
`make crossings`, `make tolerance`, `make cost`, `make timing`, `make
dsr-sweep`, `make tile-plot`, `make plots` and `make cost-table` run the
studies, plots and tables recorded in `doc/`. The job count of the tests and
the sign-off follows the machine's cores and available memory, at most four.

## 4. Required tools

The project needs, on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed stands in `signoff/pending`, with its reason.
- ngspice 45 with the sky130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, which draw the tile and which the sign-off uses
  for its DRC, LVS and extraction.
- Icarus Verilog 12 for the model and the logic benches, and the OpenROAD
  flow scripts under `$FLOW_HOME` with Yosys and OpenROAD for the logic's flow.
- tclsh 8.6 with tcltest, make and git.

## 5. Files

| Folder | Contents |
|---|---|
| `spice/` | the blocks |
| `rtl/` | the frontend logic in SystemVerilog |
| `model/` | the real-number model |
| `tb/` | the Icarus benches of the model and the logic |
| `flow/` | the OpenROAD flow of the frontend logic, its constraints and timing script |
| `layout/` | the tile's Magic script and its plot script |
| `benches/` | ngspice decks, the fixture around the DAC and the typed data sources |
| `tools/` | `measure.tcl` (figures from the decks' output), the netlist typers and the tolerance study |
| `tests/` | tests of the measurement scripts, the model, the flow's report reading, the frontend bench, the dsr deck and the block benches; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations (`myscad.toml` for the converter, `tile.toml` for the drawn tile), the copy of the locked limits and the pending list |
| `studies/` | the configuration of the crossings, kept out of the sign-off |
| `doc/` | the datasheet and its plots, design review, accuracy and cost, corners and mismatch, failure notes |
