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

The figures below come from the whole DAC as schematic transistors (estimated
wire loads, no extracted layout), in the CI run of 2026-12-24 (`.ci/run` on a
clean clone, `signoff run signoff/myscad.toml`, every deck at reltol 4e-4),
which ended `SIGNOFF OPEN` with all ten rows below met. Each row holds at
every corner listed; the worst value is the one judged.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| function_tt, function | function.error_lsb | 1.0 LSB | 0.018 | 0.017 | 0.016 | schematic |
| settling_rise | settle.up_ns | 40 ns | 13.9 | 13.9 | 14.0 | schematic |
| settling_fall | settle.down_ns | 40 ns | 6.1 | 6.7 | 5.7 | schematic |
| glitch_127_128 (skew_ns -5, 5) | glitch.band_127_128_lsb | 0.5 LSB | 0.072, 0.072 | 0.050, 0.050 | 0.088, 0.088 | schematic |
| glitch_63_64 (skew_ns -5, 5) | glitch.band_63_64_lsb | 0.5 LSB | 0.036, 0.036 | 0.025, 0.025 | 0.045, 0.045 | schematic |
| transfer (eight eighths) | ramp.min_step_lsb | 0 LSB or more | 0.9996 | | | schematic |
| digital_supply_rejection | dsr.ripple_lsb | 0.25 LSB | 0.029 | 0.040 | 0.027 | schematic |
| analog_supply | supply.fullscale_shift_lsb | 0.5 LSB | 0.085 | 0.063 | 0.121 | schematic |
| power | power.total_mw | 5 mW | 2.86 | | | schematic |
| settling_rise_stretch | settle.up_ns | 20 ns (stretch) | 13.9 | 13.9 | 14.0 | schematic |
| settling_fall_stretch | settle.down_ns | 20 ns (stretch) | 6.1 | 6.7 | 5.7 | schematic |

The rows of the model (dnl, inl, model_agreement, sfdr_stretch), of the
frontend logic and of its OpenROAD flow have no bench yet and stand in
`signoff/pending`, as do the drawn tile and the planted faults. The whole CI
run, tests and sign-off together, took 26 minutes on the 8-core machine.

The block benches of the design review are run standalone by
`tests/blocks.tcl` in `make check`, against the bounds of the review, with the
kit's library sections at typical passives. This table gives their figures
from the same schematics in the CI run of 2026-12-24 (reltol 4e-4).

| Bench | Figure | Bound | tt | slow | fast |
|---|---|---|---|---|---|
| frontend | codes_onehot, codes_distinct (of 256) | 256 | 256, 256 | 256, 256 | 256, 256 |
| frontend | stb_lead_on_ns | 0.2 ns or more | 0.50 | 0.86 | 0.36 |
| frontend | stb_lag_off_ns | 0.2 ns or more | 0.50 | 0.86 | 0.37 |
| frontend | nonoverlap_ns | 0.3 ns or more | 0.63 | 0.89 | 0.45 |
| bias | vbn_shift_uv | 85 uV or less | 15.5 | 28.9 | 11.2 |
| feedthrough | max_lsb | 0.2 LSB or less | | 0.050 | 0.082 |
| string | path_90_ns | 18 ns or less | | 7.8 | |
| dsr with a 0 V sine | ripple_lsb | 0.05 LSB or less | 0.0006 | | |

The settle bench of the same run also printed the least VBN, VBC and
far-cell source voltage during the rising step: 0.821, 1.245 and 0.410 V at
tt, 0.862, 1.259 and 0.378 V at slow, 0.773, 1.228 and 0.430 V at fast.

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
bench's edge search, `tests/dsr_quiet.tcl` for the dsr deck with a 0 V sine,
`tests/blocks.tcl` for the block benches of the design review) and then
`signoff run` on every configuration in `signoff/`. `.ci/run` installs
what it uses and calls `make check`. Every bench, the block benches and the
studies included, runs through `signoff sim` or `signoff run`. Outside CI,
`make crossings`, `make tolerance`, `make cost` and `make tile-plot` run the
studies recorded in `doc/`.

## 4. Required tools

The project needs, on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed stands in `signoff/pending`, with its reason.
- ngspice 45 with the sky130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, which draw the tile and which the sign-off uses
  for its DRC, LVS and extraction.
- tclsh 8.6 with tcltest, make and git.

## 5. Files

| Folder | Contents |
|---|---|
| `spice/` | the blocks |
| `layout/` | the tile's Magic script and its plot script |
| `benches/` | ngspice decks, the fixture around the DAC and the typed data sources |
| `tools/` | `measure.tcl` (figures from the decks' output), the netlist typers and the tolerance study |
| `tests/` | tests of the measurement scripts, the frontend bench, the dsr deck and the block benches; inputs in `tests/cases/` |
| `signoff/` | the configurations (`myscad.toml` for the converter, `tile.toml` for the drawn tile), the copy of the locked limits and the pending list |
| `studies/` | the configuration of the crossings, kept out of the sign-off |
| `doc/` | design review, accuracy and cost, corners and mismatch, failure notes, the tile's plot |
