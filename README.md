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

The figures below come from the CI run of commit 24bce69 on 2026-12-24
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
| function_tt, function | function.error_lsb | 1 LSB | 0.053 | 0.042 | 0.066 | extracted tile |
| settling_rise | settle.up_ns | 40 ns | 34.9 | 34.5 | 36.3 | extracted tile |
| settling_fall | settle.down_ns | 40 ns | 10.8 | 12.4 | 10.1 | extracted tile |
| glitch_127_128, skew_ns -5 and 5 | glitch.band_127_128_lsb | 0.5 LSB | 0.036, 0.036 | 0.027, 0.027 | 0.034, 0.034 | extracted tile |
| glitch_63_64, skew_ns -5 and 5 | glitch.band_63_64_lsb | 0.5 LSB | 0.021, 0.021 | 0.015, 0.015 | 0.021, 0.021 | extracted tile |
| transfer, eight eighths | ramp.min_step_lsb | 0 LSB or more | 0.9991 |  |  | extracted tile |
| digital_supply_rejection | dsr.ripple_lsb | 0.25 LSB | 0.044 | 0.047 | 0.044 | extracted tile |
| analog_supply | supply.fullscale_shift_lsb | 0.5 LSB | 0.085 | 0.068 | 0.107 | extracted tile |
| bias_startup, ramp_us 1 and 100 | startup.fullscale_error_lsb | 0.5 LSB | 0.0001, 0.0001 | 0.043, 0.0001 | 0.0001, 0.0001 | schematic bias |
| power | power.total_mw | 5 mW | 3.22 |  |  | extracted tile |
| dnl, 3 seeds | model.dnl_lsb | 0.5 LSB | 0.040 | 0.044 | 0.036 | model |
| inl, 3 seeds | model.inl_lsb | 1 LSB | 0.267 | 0.291 | 0.248 | model |
| model_agreement, 3 seeds | model.agreement_lsb | 0.25 LSB | 0.027 | 0.025 | 0.025 | model against extracted tile |
| logic_bench | logic.failures | 0 | 0 |  |  | RTL and model in Icarus |
| logic_reset | logic.unknown_outputs | 0 | 0 |  |  | RTL in Icarus |
| flow_violations | flow.violations | 0 | 0 |  |  | OpenROAD, sky130hd |
| flow_setup_slow, flow_hold_slow | flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | 0 ns or more |  | 0.143, 0.396 |  | ss_n40C_1v60, 5% derate |
| flow_setup_fast, flow_hold_fast | flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | 0 ns or more |  |  | 2.808, 0.011 | ff_n40C_1v95, 5% derate |
| settling_rise_stretch | settle.up_ns | 20 ns, stretch | 34.9 | 34.5 | 36.3 | extracted tile, missed |
| settling_fall_stretch | settle.down_ns | 20 ns, stretch | 10.8 | 12.4 | 10.1 | extracted tile |
| sfdr_stretch, 3 seeds | model.sfdr_dbc | 50 dBc or more, stretch | 64.4 | 63.7 | 65.1 | model |

The rising step misses the 20 ns stretch row. The design review keeps the
cause as finding R13 (`doc/design_review.rst`): the dip of VBN when the 255
keepers release at the edge sets the rising step, not the strings. The
mismatch runs of the unit currents, of the function bench and of the
extracted rows without samples are in `doc/corners.rst`.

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
settling to 0.5 LSB must lie within 2 ns of the transistors' (the goals
`model.step_delay_error_ns` and `model.step_settle_error_ns`).

The frontend logic is also written as synthesizable SystemVerilog
(`rtl/frontend.sv`), the view for the SoC team's flow, while the whole-DAC
benches keep the transistor frontend. `tests/blocks.tcl` holds the RTL's lines
against the transistor frontend's one-hot table for all 256 codes at each
corner. The flow's constraints give the code 22 ns of setup at the pins and
the strings 18 ns beyond the lines, as the MYSCAD architecture, section 4,
budgets them (`flow/constraint.sdc`).

The code must be at the pins 22 ns before the rising edge and may change
1 ns after it. The runs of `make timing` showed settling within 40 ns with
only 10 ns of setup, and a hold time between 0.05 and 0.25 ns, at slow and
fast. The delay from the rising edge to half of the full-scale step is 9.3 ns
at tt and 11.3 ns at slow. The run of `make dsr-sweep` showed the output
ripple from 50 mV on DVDD growing in proportion to its frequency, from
0.046 LSB at 1.03 MHz to 0.469 LSB at 9.74 MHz (datasheet, section 6).

Four planted faults are listed (`tests/faults/`), and the faults checks of
the same run caught each of them. A slip in the bias start-up circuit moved
bias_startup to 255 LSB at every corner, crossed column buses in the array
netlist moved model_agreement to 4.0 LSB in all nine model runs, a wrong row
index in the frontend RTL gave the logic bench 5,184 failures, and a narrowed
string wire in the tile's layout script gave eight metal2 width errors in the
tile's DRC. With the faults caught and nothing pending, `signoff run
signoff/myscad.toml` ended `SIGNOFF PASS`. The tile's own sign-off (`signoff
run signoff/tile.toml`) also ended `SIGNOFF PASS`, with zero DRC errors, an
LVS match, and a spread of its 16 unit currents of 0.003% against the 0.5%
budget of the systematic gradient. The whole CI run took 118 minutes on the
8-core machine, two inside the 120-minute limit (`doc/accuracy.rst`,
section 4).

The block benches of the design review run through `signoff sim` in
`tests/blocks.tcl` during `make check`, with the corner's models, passives,
temperature and supplies, and are held to the bounds of the review. This table
gives their figures from the same CI run; the feedthrough and string benches
simulate the extracted tile, the frontend and bias benches their schematics.

| Bench | Figure | Bound | tt | slow | fast |
|---|---|---|---|---|---|
| frontend | codes_onehot, codes_distinct (of 256) | 256 | 256, 256 | 256, 256 | 256, 256 |
| frontend | stb_lead_on_ns | 0.2 ns or more | 0.50 | 0.85 | 0.36 |
| frontend | stb_lag_off_ns | 0.2 ns or more | 0.50 | 0.85 | 0.37 |
| frontend | nonoverlap_ns | 0.3 ns or more | 0.65 | 0.86 | 0.47 |
| frontend against rtl/frontend.sv | rtl_matches (of 256) | 256 | 256 | 256 | 256 |
| bias | vbn_shift_uv | 85 uV or less | 7.9 | 8.8 | 18.7 |
| feedthrough | max_lsb | 0.2 LSB or less | | 0.028 | 0.034 |
| string | path_90_ns | 18 ns or less | | 12.3 | |
| dsr with a 0 V sine | ripple_lsb | 0.05 LSB or less | 0.0028 | | |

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
with the frontend bench's one-hot table, `tests/model.test` for the model, `tests/flow.test` for the
flow's report reading, `tests/dsr_quiet.tcl` for the dsr deck with a 0 V sine,
`tests/blocks.tcl` for the block benches of the design review, which also
holds the RTL's lines against the table of each frontend run) and then
`signoff run` on every configuration in `signoff/`. `.ci/run` installs
what it uses and calls `make check`. Every bench, the block benches and the
studies included, runs through `signoff sim` or `signoff run`. Outside CI,
`make crossings`, `make tolerance`, `make cost`, `make timing`, `make
dsr-sweep`, `make tile-plot` and `make plots` run the studies and plots
recorded in `doc/`.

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
