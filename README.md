# hinlog

hinlog is one column of a logarithmic machine-vision image sensor on IHP SG13G2. It holds 32
continuous-time logarithmic pixels on one column line, a 1 uA cascode sink, a switched 100 nA
calibration source, an auto-zeroed switched-capacitor amplifier of gain one with a slope trim
against temperature, 73 level shifters from 1.2 V logic, a bias block fed by one reference current, and a row sequencer in
SystemVerilog. The analog devices are sg13_hv transistors, cap_cmim capacitors and rhigh
resistors at 3.3 V; only the level shifters' input inverters and pull-downs are sg13_lv at
1.2 V.

Each pixel loads its photodiode with a weak-inversion NMOS whose gate is at the supply, so the
photodiode node moves by UT ln10 per decade of photocurrent. A correlated double sample removes
the pixel's threshold and current-scale errors. The amplifier auto-zeroes on the selected
pixel's signal level, 100 nA are then switched into the same pixel, and the amplifier holds the
difference. The output therefore rises above vref by about 47 mV for every decade that the
photocurrent falls, from 10 nA down to 10 pA.

At the end of auto-zero a break-before-make stage at 3.3 V (`hinlog_nov`) opens the auto-zero
switches at once and closes the amplify switch 20 to 48 ns later over the rated range, so the
amplifier is never left open loop for a whole clock. All eight leaf cells are drawn, the core
(OTA, switched-capacitor network, pixel pair) by `layout/hinlog_core.py` and the sink,
calibration source, bias, break-before-make stage and level shifter by
`layout/hinlog_column.py`, and every bench simulates their extracted netlists. Only the column
wire between cells is an estimate. A
real-number model of the column (`model/hinlog_col.sv`), fitted at each corner from block runs,
carries the sequencer's self-checking testbench and the records too long for CI, and the
sequencer goes through the kit's stock OpenROAD flow.

The slope follows absolute temperature, so the system writes a trim code (inputs trim and
trim_load) chosen from a table by temperature. The code switches binary groups of the input
capacitor's units between col and vref, in steps of one unit in 122, and holds the slope at
47 mV/dec within 1 mV/dec from 0 to 70 C; trim 0 is the signed-off gain (the datasheet's section
"Slope trim" and `doc/trim_table.md`).

```
 pd0..pd31 (bench photodiodes)
   |
 [16 x hinlog_pix2] ==col===========+==[hinlog_sink 1 uA]
   |  sel[k]  cal[k]   \            |
   |                    \==calln==[hinlog_cal 100 nA + keeper]
   |                                |
   |                        [hinlog_sc: Cin + trim, Cf, S1-S3] + [hinlog_ota] --out--> 1 pF
   |                                |  az, amp   trim_code[5:0]
   |                          [hinlog_nov]
   |                                |
 [73 x hinlog_ls] <== sel cal az amp calen trim_code <== [hinlog_seq] <== clk 2.048 MHz, rst_n, trim, trim_load
                     [hinlog_bias] <== iref 1 uA        vref 1.2 V through 1 kohm
```

## Results

The sign-off corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, passives wcs) and
fast_hot (ff, 3.6 V, 70 C, passives bcs). Each figure is the worst over the corners or over 40
fixed-seed mismatch samples at slow_cold, that is, the one nearest its limit, with where it
occurred and its margin to that limit.

- Extracted: `bash .ci/run` on commit 96bc8bd in a fresh clone with an empty HOME, on an 8-core
  machine (2026-12-24). Every leaf cell is simulated from its capacitance-only extraction, and
  the column wire outside the drawn cells is a 7 fF estimate on col and on calln. Every
  configuration but `signoff/hinlog.toml` ends in SIGNOFF PASS. `signoff/hinlog.toml` ends in
  SIGNOFF OPEN on its one pending row, `hold_droop`, a simulator effect of the kit's capacitor
  units (section "Sign-off"); every other row is met, the trimmed slope included.
- Schematic: `signoff sim signoff/hinlog.toml` with every transistor bench and `--schematic` on
  the circuits of commit 96bc8bd, and the charge-sensitive rows from
  `signoff/hinlog_schematic.toml` in the same CI run.
- Kit: IHP SG13G2 open PDK 0.3.0 as installed under `$PDK_ROOT`, ngspice 45, signoff 1.6c.

| row | limit | schematic | extracted | margin | unit |
|---|---|---|---|---|---|
| slope | 35 to 65 | 56.5 (fast_hot) | 56.9 (fast_hot) | 8.09 | mV/dec |
| trim_slope, at the trim table's code | 46 to 48 | 46.3 (slow_cold) | 47.7 (fast_hot) | 0.343 | mV/dec |
| linearity | at most 12 | 0.647 (tt) | 0.7 (fast_hot) | 11.3 | mV |
| span | 105 to 195 | 169 (fast_hot) | 170 (fast_hot) | 25 | mV |
| frame, 32 rows at tt | at most 12 | 0.772 | 0.946 | 11.1 | mV |
| fpn_10p, sigma | at most 4 | 0.461 (slow_cold) | 0.432 (slow_cold) | 3.57 | mV |
| fpn_1n, sigma | at most 4 | 0.402 (slow_cold) | 0.373 (slow_cold) | 3.63 | mV |
| fpn_10n, sigma | at most 4 | 0.369 (slow_cold) | 0.327 (slow_cold) | 3.67 | mV |
| fpn_raw, sigma before correction | reported | 11.6 (slow_cold) | 13.4 (slow_cold) |  | mV |
| col_headroom at 110 nA | at least 400 | 1015 (sample 15) | 1019 (sample 29) | 619 | mV |
| sink_saturated | at least 0 | 814 (sample 15) | 820 (sample 29) | 820 | mV |
| settle_col_select | at most 1000 | 179 (fast_hot) | 219 (fast_hot) | 781 | ns |
| settle_col_cal | at most 1000 | 337 (fast_hot) | 564 (fast_hot) | 436 | ns |
| settle_out_select | at most 1000 | 180 (fast_hot) | 214 (fast_hot) | 786 | ns |
| settle_out_cal | at most 1000 | 433 (fast_hot) | 664 (fast_hot) | 336 | ns |
| trim_settle_col_select, code 63 | at most 1000 | 196 (fast_hot) | 245 (fast_hot) | 755 | ns |
| trim_settle_col_cal, code 63 | at most 1000 | 354 (fast_hot) | 621 (fast_hot) | 379 | ns |
| trim_settle_out_select, code 63 | at most 1000 | 191 (fast_hot) | 227 (fast_hot) | 773 | ns |
| trim_settle_out_cal, code 63 | at most 1000 | 451 (fast_hot) | 724 (fast_hot) | 276 | ns |
| recovery at 10 pA | at most 1000 | 431 (fast_hot) | 442 (fast_hot) | 558 | us |
| power at tt | at most 60 | 40.6 | 40.7 | 19.3 | uW |
| stability, auto-zero loop | at least 60 | 82.3 (fast_hot) | 80.8 (fast_hot) | 20.8 | deg |
| noise at 10 pA, estimate (stretch) | at most 1 | 0.474 (fast_hot) | 0.45 (fast_hot) | 0.55 | mV rms |
| trim_noise_low, code 29 (stretch) | at most 1 | 0.447 (fast_hot) | 0.424 (fast_hot) | 0.576 | mV rms |
| trim_noise_high, code 63 (stretch) | at most 1 | 0.492 (fast_hot) | 0.466 (fast_hot) | 0.534 | mV rms |
| model_slope, model against transistors | at most 3 |  | 0.207 (fast_hot) | 2.79 | % |
| seq_bench, model and RTL | 0 |  | 0 |  | errors |
| seq_reset, RTL | 0 |  | 0 |  | outputs |
| seq_route, routed netlist | 0 |  | 0 |  | violations |
| seq_setup_slow, 5% derate | at least 0 |  | 9.09 | 9.09 | ns |
| seq_hold_slow, 5% derate | at least 0 |  | 0.345 | 0.345 | ns |
| seq_setup_fast, 5% derate | at least 0 |  | 9.62 | 9.62 | ns |
| seq_hold_fast, 5% derate | at least 0 |  | 0.114 | 0.114 | ns |

| row | limit | schematic | extracted | unit | what it bounds |
|---|---|---|---|---|---|
| kick_pd | at most 4 | 2.42 (fast_hot) | 1.49 (fast_hot) | mV | select kick on pd |
| kick_drift_500p | at most 2 | 0.557 (fast_hot) | 0.106 (fast_hot) | mV | column drift after select |
| kick_drift_300p | at most 2 | 0.41 (fast_hot) | 0.243 (fast_hot) | mV | column drift after select |
| openloop_corners | at most 150 | 33.9 (fast_hot) | 15.1 (fast_hot) | mV | out during the break before make |
| openloop_samples | at most 150 | 25.4 (sample 28) | 11.7 (sample 7) | mV | the same over the 40 samples |
| hold_droop | at most 1 | 3.71 (tt) | 3.44 (tt) | mV | held output from cycle 15 to cycle 63; open, a drift of the simulation (section "Sign-off") |
| slope_spread, sigma (stretch) | reported | 0.0822 (slow_cold) | 0.0672 (slow_cold) | mV/dec | slope over the 40 samples |
| nov_gap | 10 to 100 | 28 (fast_hot) | 27.1 (fast_hot) | ns | break before make |
| ls_delay | at most 20 | 3.66 (slow_cold) | 3.77 (slow_cold) | ns | level shifter |
| ls_swing | at least 99 | 100 (fast_hot) | 100 (tt) | % of vdd | level shifter |
| ls_gate_stress, fast_hot | at most 1.5 | 0 (fast_hot) | 0 (fast_hot) | V | hv devices under 0.6 um in the shifter (there are none) |
| ls_stress_over_vdd | at most 0.1 | 0.0485 (fast_hot) | 0.0483 (fast_hot) | V | largest hv gate voltage of the shifter less vdd |
| ls_junction_forward | at most 0.2 | 0.0835 (slow_cold) | 0.0531 (slow_cold) | V | largest forward junction voltage of the shifter |
| pix_slope_pd | 50 to 72 | 54.3 (slow_cold) | 54.3 (slow_cold) | mV/dec | pixel at DC |
| pix_load_ic | at most 0.1 | 0.0423 (slow_cold) | 0.0423 (slow_cold) |  | pixel load at 110 nA |
| sink_current | 0.95 to 1.05 | 0.984 (slow_cold) | 0.984 (slow_cold) | uA | bias copy |
| cal_current | 90 to 110 | 102 (fast_hot) | 102 (fast_hot) | nA | bias copy |
| ota_current | 6 to 9 | 8.09 (fast_hot) | 8.09 (fast_hot) | uA | bias copy |
| cds_error | -15 to 15 | 0.506 (fast_hot) | 0.272 (fast_hot) | mV | held-output offset |
| stability_amp | at least 60 | 91.8 (fast_hot) | 98 (slow_cold) | deg | amplify loop |
| model_ical | 90 to 110 |  | 102 (fast_hot) | nA | calibration current as the model bench fits it |
| seq_schedule | 0 |  | 0 |  | sequencer outputs against the line schedule |
| gate_schedule, gate_reset, gate_bench | 0 |  | 0, 0, 0 |  | both testbenches on the routed netlist |
| trim_reset, trim_capture, trim_midframe, trim_skew, trim_clamp | 0 |  | 0, 0, 0, 0, 0 |  | the slope-trim code in the sequencer's testbench |
| gate_trim_reset, gate_trim_capture, gate_trim_midframe, gate_trim_skew, gate_trim_clamp | 0 |  | 0, 0, 0, 0, 0 |  | the same on the routed netlist |

The charge-sensitive rows (kicks, open loop, held-output offset and the shifter's stress)
bracket silicon, because an extracted MOS loses part of its gate overlap and fringe capacitance,
which the kit's extraction does not restore, so the extraction reads them low. The schematic,
which keeps the model's whole estimate and none of the wiring loads, reads them high. CI judges
them on both (`signoff/hinlog_schematic.toml`, `doc/notes/kick_extracted.md`). With S1's dummy
at 0.45 um, centred between the two on the signed-off network, the held-output offset
(`cds_error`) was 2.16 to 2.36 mV on the schematic and -1.04 to -1.93 mV extracted. With the
trim network's 0.56 pF on inm the same charge moves the output about a quarter as much: 0.003
to 0.51 mV on the schematic and -0.23 to 0.27 mV extracted (the CI run of 96bc8bd). Both include the simulator's hold drift of
about -0.8 mV up to cycle 15 (`doc/notes/hold_drift.md`); without it they would read about
0.6 to 1.3 mV, so silicon's offset lies within about 1.5 mV of zero.

On the schematic, frame and power at tt first stopped at 254 ns, where the sequencer's trim code
stepped from 0 to its reset code on an unmarked edge. The drive now holds the trim lines at the
reset code until that edge (commit f09477f), and both then ran through on the schematic, frame
past the cycle-0 event of row 18 where it had stopped before the trim network
(`doc/notes/solver_edges.md`). Their schematic figures come from those runs of f09477f; every
other schematic figure comes from the circuits of 96bc8bd, which differ only in that hold.

Each level shifter pulls its latch down through a thin-oxide NMOS under an hv cascode whose
gate is on vddl, so a falling input edge lands on the cascode's source and no longer kicks a
latch node below gnd (review M1, `doc/notes/level_shifter.md`). The whole-column benches run
through every switch edge because a source that drives nothing puts time points on each edge of
the line schedule and over the break-before-make gap (review D1, `doc/notes/solver_edges.md`).

The drawn cells, each with its own configuration of kind analog (the kit's DRC deck, an LVS
match and a row simulated on the extraction at the three corners, in the CI run of 96bc8bd):

| cell | size (um) | row on the cell, extracted, over the three corners | limit |
|---|---|---|---|
| hinlog_ota | 31.0 x 32.4 | open-loop gain 76.2 to 76.9 dB | at least 60 dB |
| hinlog_sc | 60.2 x 57.6 | gain 1.002 at trim 0, 0.831 at code 29 and 1.109 at code 63; step 0.990% at code 29 | 0.98 to 1.02; at most 0.835; at least 1.10; at most 1% |
| hinlog_pix2 | 18.0 x 16.0 | pd slope 54.3 to 67.5 mV/dec | 50 to 72 mV/dec |
| hinlog_sink | 15.4 x 7.9 | current 0.984 to 1.001 uA; compliance 203 to 222 mV | 0.95 to 1.05 uA; at most 300 mV |
| hinlog_cal | 42.6 x 15.6 | current 100.1 to 102.2 nA | 90 to 110 nA |
| hinlog_bias | 36.4 x 67.8 | NMOS copy 0.984 to 1.001 uA, PMOS copy 1.001 to 1.008 uA | 0.95 to 1.05 uA each |
| hinlog_nov | 22.0 x 12.1 | gap 28.8 to 37.5 ns | 10 to 100 ns |
| hinlog_ls | 6.8 x 22.0 | delay 2.84 to 3.77 ns | at most 20 ns |

![drawn cells](doc/hinlog_cells.png)

The datasheet, `doc/datasheet.md`, gives the headroom, the slope's temperature coefficient, the
noise estimate, the sequencer's power and area, the gate stress at 3.6 V, power-up and reset,
the model's fitted parameters and the crossings, with its plots.

The planted faults are each caught in the same run: the keeper's transmission gate with its
gates swapped (`tests/faults/keeper_phase.patch`) by `model_ical`, from the model bench's fitted
calibration current; the sink's cascode gate on the wrong line
(`tests/faults/sink_cascode_gate.patch`) by `sink_current`; bit 5's trim switches with their gate
lines swapped (`tests/faults/trim_unit_swap.patch`) by `trim_gain_low` and `trim_gain_high` on
the drawn sc cell; these slips are made in the schematic and the layout alike, so LVS matches and
the rows must catch them. valid left out of the
sequencer's reset (`tests/faults/valid_reset.patch`) is caught by `seq_reset`, pixel b's
calibration gate on cala's track (`tests/faults/cal_gate_track.patch`) by LVS in
`signoff/hinlog_pix2.toml`, and the sink's current unit drawn at the cascode's length of 1 um
(`tests/faults/sink_unit_length.patch`) by LVS in `signoff/hinlog_sink.toml`.

The frame at tt, held output against photocurrent (every cell extracted, trim 0, frame bench of
the CI run of 96bc8bd):

![frame at tt](doc/frame_tt.png)

## Commands

| command | what it does |
|---|---|
| `make frame` | the main job: one 1 ms frame of 32 rows at tt through the sequencer, and `build/frame_tt.png` |
| `make check` | every test that CI runs: unit tests, the sequencer's testbenches, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the eight leaf cells into `build/layout/` |
| `make flow` | the sequencer through the stock OpenROAD flow, its slacks, power and area, and both testbenches on the routed netlist |
| `make layout-plots` | the pictures of the drawn cells in `doc/`, each alone and all side by side |
| `make crossings` | the shortest benches, kick, recover and the whole-column benches at ten crossings, the slope at the trim table's code there, and five mismatch samples of fpn at one skewed crossing, written to `doc/crossings.md` (outside CI) |
| `make records` | the model's records outside CI: slope from 0 to 70 C untrimmed and at the trim table's code at tt, ss and ff, the trim table regenerated from them, a whole frame and the recovery at each corner, written to `doc/model_records.md` and `doc/trim_table.md` |
| `make datasheet-plots RUN=DIR` | the datasheet's plots in `doc/`, from a `signoff run` folder (`build/signoff/hinlog`) and the records in `build/records` |

They install the Python packages they use (pytest, matplotlib, klayout). `.ci/run` calls `make check`.

## Sign-off

The project needs `signoff`, the sign-off tool on the machine's path. Only its last line SIGNOFF
PASS means signed off. `signoff/pending` lists each row, cell or planted fault that is not met or
not built, with its reason, and CI prints that list at the end. It holds one row,
`hold_droop`, whose reason starts with 'tool:': with the trim network's 257 kit capacitor units
on inm, ngspice drifts the held output by about 0.16 mV/us, a rounding effect of the 55 mohm
resistor that the kit's cap_cmim puts on each top plate, and not a leak of the circuit
(`doc/notes/hold_drift.md`). `tests/test_hold_units.py` stands in for the row: it shows the drift
with the kit's units and holds inm within 0.001 mV at fast_hot with the same units as the kit's
capacitor law alone. `signoff/hinlog.toml` therefore ends in SIGNOFF OPEN.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/hinlog.toml` | models | the locked limits (`signoff/hinlog.limits.toml`, an equal copy), the cells and benches of `benches/column.toml`, the project rows, the trim rows of `benches/trim_rows.toml` (noise and settling at the ends of the code), two circuit faults and two logic faults |
| `signoff/hinlog_schematic.toml` | models | the charge-sensitive rows of `benches/charge_rows.toml` on the schematics, with the short benches of `benches/short_benches.toml`, at the three corners |
| `signoff/hinlog_ota.toml` | analog | the drawn OTA: DRC, LVS, extraction and its open-loop gain |
| `signoff/hinlog_sc.toml` | analog | the drawn switched-capacitor network: DRC, LVS, extraction, its gain at codes 29, 50 and 63 and its step at 29, and a circuit fault |
| `signoff/hinlog_pix2.toml` | analog | the drawn pixel pair: DRC, LVS, extraction, its slope at pd, and a layout fault |
| `signoff/hinlog_sink.toml` | analog | the drawn sink: DRC, LVS, extraction, its current and compliance, and a layout fault |
| `signoff/hinlog_cal.toml` | analog | the drawn calibration source: DRC, LVS, extraction and its current |
| `signoff/hinlog_bias.toml` | analog | the drawn bias block: DRC, LVS, extraction and its NMOS and PMOS copies |
| `signoff/hinlog_nov.toml` | analog | the drawn break-before-make stage: DRC, LVS, extraction and its gap |
| `signoff/hinlog_ls.toml` | analog | the drawn level shifter: DRC, LVS, extraction and its delay |

`benches/column.toml` holds the leaf cells (with the layout of each drawn one) and the
benches, so that the crossing runs of `crossings/hinlog_crossings.toml` and the model records of
`records/hinlog_records.toml` simulate exactly what is signed off. It takes the simulator options
and the short benches (kick, cds, settle and ls) from `benches/short_benches.toml`, which
`signoff/hinlog_schematic.toml` includes as well. The rows that both judge are in
`benches/charge_rows.toml`.

## Layout of the tree

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit per leaf cell; `hinlog_cds.sp` and `hinlog_col.sp` are the levels above |
| `rtl/` | the sequencer; `rtl.mk` builds it for Icarus and, through `vlnggen`, for d_cosim |
| `model/` | the column model `hinlog_col.sv`, its testbench, the block decks of the model bench, `fit.py`, which runs them, fits the parameters and compares the slopes, and `trim_table.py`, which writes the trim table from the records |
| `flow/` | the sequencer's flow configuration, constraints, `run.sh` and the timing and power script |
| `layout/` | `hinlog_core.py` and `hinlog_column.py`, which draw the eight cells from the kit's PCells, and `plot_cells.py` |
| `benches/` | ngspice decks, bench models (`photodiode.inc`, `sequencer.inc`), `column.toml`, `figures.py`, which computes the fitted, settling and stress figures from what a deck writes, and the plot scripts |
| `crossings/`, `records/` | the crossing corners and the model's record corners, each with the `run.py` that writes its table in `doc/` |
| `tests/` | unit tests of `figures.py`, `model/fit.py` and the two `run.py`, the sequencer's testbenches, cases and planted faults |
| `doc/` | datasheet, design review table, crossings and model records, notes on design failures, plots |

## Notes on the benches

- The sequencer runs in ngspice's d_cosim as a Verilator model built from `rtl/hinlog_seq.sv`.
  The Icarus shim voided the whole-column runs with time-reversal errors
  (`doc/notes/cosim_time_reversal.md`). Icarus runs the sequencer's testbenches.
- Until its first clock edge the sequencer's registers are unset, so the drive ORs the inverted
  rst_n into az. The operating point then starts in the reset state (az high).
- resp, frame and power use a relative tolerance of 1e-3; the other benches use 1e-4.
- Every stimulus file places `hinlog_timepoints` (`benches/timepoints.inc`), whose source
  drives nothing and marks the switching edges of cycles 0, 5 and 7 and the range of the
  break-before-make gap. Without it the solver took whole switch edges in one step and stopped
  (`doc/notes/solver_edges.md`). `tests/test_schedule.py` fails when the time points and the
  sequencer's schedule part.
- Every bench loads the column with the kit blocks that are there. The 16 pixel pairs stack
  256 um of col and calln and carry it in their extraction (about 2.1 fF on col and 6.2 fF on
  calln a pair, from `signoff extract signoff/hinlog_pix2.toml`). Only the 64 um from the last
  pair past the sink and the calibration source to Cin stays an estimate: 7 fF on col and 7 fF
  on calln, as Metal2 at about 0.11 fF/um.
- The kit buffers that stand for the sequencer's output drivers are simulated from the kit's
  layout, extracted (`parasitics = "c"` in `benches/column.toml`), and from the kit's SPICE
  netlist in `signoff/hinlog_schematic.toml`, as `--schematic` does.
- Every deck that feeds iref starts the operating point from `.nodeset v(iref)=0.9`. From all
  nodes at 0 V the first Newton run can stop at a false point with iref near -1e13 V
  (`doc/notes/hinlog_bias.md`).
- The noise figure is an estimate from two `.noise` analyses (the auto-zero sample, every
  charge sampled on inm referred to out through Cf by unit counts, and the held output with
  100 nA in the pixel), added in power. ngspice has no periodic noise analysis.
- The trim lines are static. The short benches drive them from ideal sources
  (`benches/trim_lines.inc`), the reduced column through kit buffers and shifters
  (`benches/trim_shifters.inc`), both from `.param trim_code`, and the whole column from the
  sequencer. A code written to the sequencer takes effect only in the second frame after reset,
  1 ms in, so the trimmed resp row sets `trim_from_table=1` and the shifters then take the trim
  table's code for the run's temperature (`benches/sequencer.inc`).
- The kit's MOS model adds estimated overlap and fringe capacitance on the schematic
  (`pre_layout=1`) and not on an extracted netlist, which moves the select kick and the held
  output's offset (`doc/notes/kick_extracted.md`, `doc/notes/amplifier.md`).
- The model bench (`model/fit.py`) simulates its blocks and the seven-row reduced column through
  the netlist and header that signoff hands it at each corner, and keeps nothing between runs.
  Icarus can't read the kit's cell models with their specify blocks, so the gate-level runs use
  a copy without them in `build/flow/gate/`; their delays are all zero.

## CI time

`bash .ci/run` on commit 3f7c11f in a fresh clone with an empty HOME, on an 8-core machine with
nothing else running, took 37.9 minutes of wall time and 175.2 core-minutes (user and system
time of the whole `.ci/run`, from `/usr/bin/time`), exit 0, with the same verdicts as the run
of the results above. The main configuration's rows took 1763 s of that and its four faults
268 s.

That is well above the aim of about 100 core-minutes. From the run folders, the largest shares
are about 64 core-minutes for the 40 fpn samples, 22 for resp at the three corners and 21 more
for resp at the trim table's code, 17 for frame and 10 for settle at trim 0 and at code 63. The
trim network's 257 capacitor units, each with the kit's internal node, make every bench that
holds the amplifier about 1.3 to 1.5 times slower: an fpn sample took 99 s against 65 s on the
signed-off column. fpn at a relative tolerance of 1e-3 would save about a third of its share but
stopped in 3 of 40 samples (`doc/notes/fpn_timestep.md`). The run of f20e3a1, before the trim
network, took 124.8 core-minutes. On 2 cores the 175 core-minutes would take about 90 minutes of
CI's 120, with frame running beside the rest; that is an estimate, since no 2-core run was made.
