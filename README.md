# hinlog

hinlog is one column of a logarithmic machine-vision image sensor on IHP SG13G2. It holds 32
continuous-time logarithmic pixels on one column line, a 1 uA cascode sink, a switched 100 nA
calibration source, an auto-zeroed switched-capacitor amplifier of gain one, 67 level shifters
from 1.2 V logic, a bias block fed by one reference current, and a row sequencer in
SystemVerilog. The analog devices are sg13_hv transistors, cap_cmim capacitors and rhigh
resistors at 3.3 V; only the level shifters' input inverters are sg13_lv at 1.2 V.

Each pixel loads its photodiode with a weak-inversion NMOS whose gate is at the supply, so the
photodiode node moves by UT ln10 per decade of photocurrent. A correlated double sample removes
the pixel's threshold and current-scale errors. The amplifier auto-zeroes on the selected
pixel's signal level, 100 nA are then switched into the same pixel, and the amplifier holds the
difference. The output therefore rises above vref by about 47 mV for every decade that the
photocurrent falls, from 10 nA down to 10 pA.

At the end of auto-zero a break-before-make stage at 3.3 V (`hinlog_nov`) opens the auto-zero
switches at once and closes the amplify switch 27 to 38 ns later, so the amplifier is never
left open loop for a whole clock. The OTA, the switched-capacitor network and the pixel pair
are drawn (`layout/hinlog_core.py`) and every bench simulates their extracted netlists.

```
 pd0..pd31 (bench photodiodes)
   |
 [16 x hinlog_pix2] ==col===========+==[hinlog_sink 1 uA]
   |  sel[k]  cal[k]   \            |
   |                    \==calln==[hinlog_cal 100 nA + keeper]
   |                                |
   |                        [hinlog_sc: Cin, Cf, S1-S3] + [hinlog_ota] --out--> 1 pF
   |                                |  az, amp
   |                          [hinlog_nov]
   |                                |
 [67 x hinlog_ls] <== sel cal az amp calen <== [hinlog_seq] <== clk 2.048 MHz, rst_n
                     [hinlog_bias] <== iref 1 uA        vref 1.2 V through 1 kohm
```

## Results

Two runs of the same design give the figures below, at the corners of the locked limits: tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 70 C). Mismatch rows use 40
fixed-seed samples at slow_cold.

- Extracted core: `bash .ci/run` on commit d252e0f in a fresh clone with an empty HOME, on an
  8-core machine (2026-12-23). hinlog_ota, hinlog_sc and hinlog_pix2 are simulated from their
  capacitance-only extractions. The other blocks (bias, sink, calibration source, level
  shifters, break-before-make stage) are not drawn and stay schematic, and the column wire
  outside the drawn cells is the 35 fF estimate on col and on calln.
- Schematic: `signoff sim signoff/hinlog.toml` with every bench and `--schematic`, on commit
  4d088fa (the same circuits).

Each figure is the worst over the three corners or the 40 samples, that is, the one nearest
its limit, with where it occurred.

| row | limit | schematic | extracted core | unit | status |
|---|---|---|---|---|---|
| slope | 35 to 65 | 56.5 (fast_hot) | 44.0 (slow_cold) | mV/dec | met |
| linearity | at most 12 | 0.62 (tt) | 0.71 (tt) | mV | met |
| span | 105 to 195 | 169 (fast_hot) | 132 (slow_cold) | mV | met |
| frame, 32 rows at tt | at most 12 | 0.77 | 0.94 | mV | met |
| fpn_10p, sigma | at most 4 | 0.67 | 0.69 | mV | met |
| fpn_1n, sigma | at most 4 | 0.55 | 0.53 | mV | met |
| fpn_10n, sigma | at most 4 | 0.49 | 0.45 | mV | met |
| fpn_raw, sigma before correction | reported | 13.3 | 13.6 | mV | stretch |
| col_headroom at 110 nA | at least 400 | 1022 (sample 24) | 1023 (sample 9) | mV | met |
| sink_saturated margin | at least 0 | 816 (sample 24) | 818 (sample 9) | mV | met |
| settle_col_select | at most 1000 | 97 (fast_hot) | 99 (fast_hot) | ns | met |
| settle_col_cal | at most 1000 | 291 (fast_hot) | 396 (fast_hot) | ns | met |
| settle_out_select | at most 1000 | 125 (fast_hot) | 130 (fast_hot) | ns | met |
| settle_out_cal | at most 1000 | 418 (fast_hot) | 506 (fast_hot) | ns | met |
| recovery at 10 pA | at most 1000 | 431 (fast_hot) | 442 (fast_hot) | us | met |
| power at tt | at most 60 | 40.3 | 40.3 | uW | met |
| stability, auto-zero loop | at least 60 | 77.5 (fast_hot) | 76.5 (fast_hot) | deg | met |
| noise at 10 pA (estimate) | at most 1 | 0.47 (fast_hot) | 0.45 (fast_hot) | mV rms | stretch, met |
| seq_reset | 0 | 0 | 0 | outputs | met |
| model_slope | at most 3 | | | % | open: no model yet |
| seq_bench | 0 | | | errors | open: no model around the sequencer yet |
| seq_route and the four slack rows | 0 | | | | open: no flow run yet |

Project rows, on the same two runs:

| row | limit | schematic | extracted core | unit | what it bounds |
|---|---|---|---|---|---|
| kick_pd | at most 4 | 2.42 (fast_hot) | 1.49 (fast_hot) | mV | select kick on pd (R1) |
| kick_drift_500p | at most 2 | 0.55 (fast_hot) | 0.11 (fast_hot) | mV | column drift after select (R1) |
| kick_drift_300p | at most 2 | 0.41 (fast_hot) | 0.24 (fast_hot) | mV | column drift after select (R1) |
| openloop_corners | at most 150 | 70 (fast_hot) | 54 (fast_hot) | mV | out during the break before make (L1) |
| openloop_samples | at most 150 | 62 (sample 20) | 44 (sample 17) | mV | the same over the 40 samples (L1) |
| slope_spread, sigma | reported | 0.11 | 0.13 | mV/dec | slope over the 40 samples |
| nov_gap | 10 to 100 | 26.7 (fast_hot) | 26.7 (fast_hot) | ns | break before make at the end of auto-zero |
| ls_delay | at most 20 | 2.25 (slow_cold) | 2.25 (slow_cold) | ns | level shifter (L3) |
| ls_swing | at least 99 | 100 | 100 | % of vdd | level shifter (L3) |
| ls_gate_stress, fast_hot | at most 1.5 | 0 | 0 | V | hv devices under 0.6 um in the shifter; there are none (L5) |
| pix_slope_pd | 50 to 72 | 54.3 (slow_cold) | 54.3 (slow_cold) | mV/dec | pixel at DC (L3) |
| pix_load_ic | at most 0.1 | 0.042 (slow_cold) | 0.042 (slow_cold) | | pixel load at 110 nA (L3) |
| sink_current | 0.95 to 1.05 | 0.984 (slow_cold) | 0.984 (slow_cold) | uA | bias copy (L3) |
| cal_current | 90 to 110 | 102 (fast_hot) | 102 (fast_hot) | nA | bias copy (L3) |
| ota_current | 6 to 9 | 8.09 (fast_hot) | 8.09 (fast_hot) | uA | bias copy (L3) |
| cds_error | -15 to 15 | 12.3 (fast_hot) | -2.2 (slow_cold) | mV | held-output offset of the amplifier (L3) |
| stability_amp | at least 60 | 86.3 (fast_hot) | 87.5 (fast_hot) | deg | amplify loop (L3) |

The run ends in SIGNOFF OPEN, failing only on the seven rows in `signoff/pending`. signoff
calls the extracted figures "met on the schematic" because the undrawn blocks are schematic in
the same benches; the core that the specification asks to draw is extracted in every one.
The schematic devices carry the kit model's estimated overlap and fringe capacitance
(`pre_layout=1`), which the extraction replaces, so the kick and the held-output offset
read larger on the schematic.

The drawn cells, from the CI run's configurations of kind analog (each SIGNOFF PASS: kit DRC
clean, LVS match, extraction, and one row on the cell at the three corners):

| cell | size | wiring | row on the cell, extracted | picture |
|---|---|---|---|---|
| hinlog_ota | 31.0 x 32.4 um | 99 fF | open-loop gain 76.2 to 76.9 dB (at least 60) | `doc/hinlog_ota.png` |
| hinlog_sc | 1376 um2 | 19 fF | Cin/Cf 0.998 (0.98 to 1.02) | `doc/hinlog_sc.png` |
| hinlog_pix2 | 18 x 16 um | 28 fF | pd slope 54.3 to 67.5 mV/dec (50 to 72) | `doc/hinlog_pix2.png` |

The layout fault (`tests/faults/cal_gate_track.patch`, pixel b's calibration gate on cala's
track) is caught by LVS in `signoff/hinlog_pix2.toml`, and the logic fault by the sequencer's
reset test.

Every shortest bench and the whole-column benches resp and power also ran at eight crossings
of the rated range outside CI (process sf, fs, ss and ff against 3.0 and 3.6 V, 0 and 70 C, the
passives against the transistors, vddl at 1.08 V). All 64 runs ran through and every figure
held its row's limit (`doc/crossings.md`, generated on commit 4d088fa).

The frame at tt, held output against photocurrent (extracted core, frame bench of the CI run
above):

![frame at tt](doc/frame_tt.png)

The drawn OTA, switched-capacitor network and pixel pair (`make layout-plots`):

![hinlog_ota](doc/hinlog_ota.png) ![hinlog_sc](doc/hinlog_sc.png) ![hinlog_pix2](doc/hinlog_pix2.png)

## Commands

| command | what it does |
|---|---|
| `make frame` | the main job: one 1 ms frame of 32 rows at tt through the sequencer, and `build/frame_tt.png` |
| `make check` | every test that CI runs: unit tests, the sequencer's testbench, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the OTA, the switched-capacitor network and the pixel pair into `build/layout/` |
| `make layout-plots` | the pictures of the drawn cells in `doc/` |
| `make crossings` | the shortest benches and the whole-column benches at eight crossings, written to `doc/crossings.md` (outside CI) |

They install the Python packages they use (pytest, matplotlib, klayout). `.ci/run` calls `make check`.

## Sign-off

The project needs `signoff`, the sign-off tool on the machine's path. Only its last line SIGNOFF
PASS means signed off. While rows of the specification are open, the run ends in SIGNOFF OPEN,
and `signoff/pending` lists each open row, cell and planted fault with its reason. CI prints that
list at the end.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/hinlog.toml` | models | the locked limits (`signoff/hinlog.limits.toml`, an equal copy), the cells and benches of `benches/column.toml`, the project rows and the logic fault |
| `signoff/hinlog_ota.toml` | analog | the drawn OTA: DRC, LVS, extraction and its open-loop gain |
| `signoff/hinlog_sc.toml` | analog | the drawn switched-capacitor network: DRC, LVS, extraction and its gain Cin/Cf |
| `signoff/hinlog_pix2.toml` | analog | the drawn pixel pair: DRC, LVS, extraction, its slope at pd, and the layout fault |

`benches/column.toml` holds the leaf cells (with the layout of the three drawn ones) and the
benches, so that the crossing runs of `crossings/hinlog_crossings.toml` simulate exactly what is
signed off.

## Layout of the tree

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit per leaf cell; `hinlog_cds.sp` and `hinlog_col.sp` are the levels above |
| `rtl/` | the sequencer; `rtl.mk` builds it for Icarus and, through `vlnggen`, for d_cosim |
| `layout/` | `hinlog_core.py`, which draws the three cells from the kit's PCells, and `plot_cells.py` |
| `benches/` | ngspice decks, bench models (`photodiode.inc`, `sequencer.inc`), `column.toml` and `figures.py`, which computes the fitted, settling and stress figures from what a deck writes |
| `crossings/` | the crossing corners and `run.py`, which writes `doc/crossings.md` |
| `tests/` | unit tests of `figures.py` and `crossings/run.py`, the sequencer's testbench, cases and planted faults |
| `doc/` | design review table, crossings table, notes on design failures, plots |

## Notes on the benches

- The sequencer runs in ngspice's d_cosim as a Verilator model built from `rtl/hinlog_seq.sv`.
  The Icarus shim voided the whole-column runs with time-reversal errors
  (`doc/notes/cosim_time_reversal.md`). Icarus runs the sequencer's own testbench.
- Until its first clock edge the sequencer's registers are unset, so the drive ORs the inverted
  rst_n into az. The operating point then starts in the reset state (az high).
- resp, frame and power use a relative tolerance of 1e-3; the other benches use 1e-4.
- Every bench loads the column with the kit blocks that are there. Only the column wire outside
  the drawn cells stays an estimate: 35 fF on col and 35 fF on calln (320 um of Metal2).
- The noise figure is an estimate from two `.noise` analyses (the auto-zero sample across Cin,
  and the held output with 100 nA in the pixel), added in power. ngspice has no periodic noise
  analysis.
- The kit's MOS model adds estimated overlap and fringe capacitance on the schematic
  (`pre_layout=1`) and not on an extracted netlist, which moves the select kick and the held
  output's offset (`doc/notes/kick_extracted.md`, `doc/notes/amplifier.md`).

## CI time

The CI run named above took 11.0 minutes of wall time and 58.5 core-minutes (user and system
time of the whole `.ci/run`) on 8 cores, within the aim of 30 minutes. Its simulations took
56.9 core-minutes. The frame bench is the longest single run (10.1 minutes at tt), then
resp at one corner (up to 8.3 minutes), and the 40 fpn samples take 25.7 core-minutes together.
The three analog configurations take under 20 seconds each.

The schematic run named above, on 4 cores beside the crossings, spent 41.8 core-minutes in the
same simulations. Against it, the extracted core added about 2 minutes to frame (8.2 to 10.1),
5.6 to resp (7.3 to 12.9 over three corners), 5.9 to fpn (19.8 to 25.7 over 40 samples) and
under a minute to each other bench. The two runs shared their machines with other work, so
these differences are rough. On a 2-core machine the CI run should take about 35 minutes; this
was not measured.
