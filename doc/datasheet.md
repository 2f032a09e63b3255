# hinlog column datasheet

hinlog is one column of a logarithmic machine-vision image sensor on IHP SG13G2. Each of its
32 pixels loads a photodiode with a weak-inversion NMOS whose gate is at the supply, so the
photodiode node falls by UT ln10 per decade of photocurrent and the pixel never integrates or
resets. A row is read by a calibration-current correlated double sample: the auto-zeroed
amplifier stores the selected pixel's signal level, 100 nA are then switched into the same
photodiode, and the amplifier holds the difference. The pixel's threshold and current-scale
errors are the same in both levels, so they cancel, and the held output rises above vref by
about 47 mV for every decade that the photocurrent falls, from 10 nA down to 10 pA. A trim
code, written by the system from a table by temperature, sets the amplifier's gain so that the
slope stays at 47 mV/dec within 1 mV/dec from 0 to 70 C.

All analog devices are sg13_hv transistors, cap_cmim capacitors and rhigh resistors at 3.3 V.
The logic is a sequencer in sg13g2_stdcell at 1.2 V, and 73 level shifters carry its outputs to
the 3.3 V switches. Every leaf cell is drawn, and the figures below simulate their extracted
netlists inside the whole column.
The 64 um of column wire between the last pixel pair and the amplifier is an estimate, 7 fF on
col and on calln.

## Block diagram

```
 pd0..pd31 (photodiodes, 10 fF)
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

| block | function |
|---|---|
| `hinlog_pix2` | two pixels, mirrored about the shared column line: load (6/0.6 um), follower (0.5/0.45 um), select and calibration switches, 30 fF MOS capacitor on pd |
| `hinlog_sink` | cascoded 1 uA sink on the column line, compliance about 0.2 V |
| `hinlog_cal` | cascoded 100 nA sink (ten units in series) and a keeper that holds calln at a calibrated pixel's level between calibrations |
| `hinlog_ota` | single-stage folded cascode, PMOS input pair, 77 dB; in the auto-zero loop with the trim network 4.5 to 4.6 MHz and 2.3 to 2.5 V/us (the CI run of 96bc8bd), under the 5 MHz that the settling budget first assumed, with the settle rows met |
| `hinlog_sc` | Cf of 122 cap_cmim units, Cin of 72 fixed units and six trim bits of 1 to 32 units switched between col and vref, S1 and S2 on az, S3 on amp, S1 dummy |
| `hinlog_nov` | break before make at the end of auto-zero: amp closes 20 to 48 ns after az opens over the rated range |
| `hinlog_ls` | cross-coupled level shifter from 1.2 V to 3.3 V, thin-oxide pull-downs under hv cascodes |
| `hinlog_bias` | cascoded copies of the 1 uA reference for the sink, the cal source and the OTA, with 1 pF on iref |
| `hinlog_seq` | row select, auto-zero, calibration, valid and the trim code, 2.048 MHz |

## Line timing

A line is 64 clocks of 2.048 MHz (31.25 us), and 32 lines make the 1 ms frame. Cycle n is the
n-th rising clock edge after the line began.

```
cycle      0         5  7        11                                       63 | 0
sel[k]   __/---------------------------------------------------------------\___
az       __/---------\______________________________________________________/--
amp      --\__________/-----------------------------------------------------\__   (20 to 48 ns after az)
cal[k]   ______________/----------------------------------------------------\___
valid    __________________________/------------------------------------\______
out        auto-zero | amplify: signal level less calibration level, held  |
```

| cycle | event |
|---|---|
| 0 | the previous row's sel and cal fall and this row's sel rises; az rises and amp falls |
| 5 | az falls, and `hinlog_nov` closes amp's switch 20 to 48 ns later; Cin holds the signal level |
| 7 | cal[k] and calen rise: 100 nA enter the pixel |
| 11 | valid rises, 1.95 us after calibration started |
| 63 | valid falls, one clock before the next line moves the output |

## Ports

| port | direction | level | range |
|---|---|---|---|
| vdd | supply | 3.3 V | 3.0 to 3.6 V |
| vddl | supply | 1.2 V | 1.08 to 1.32 V, logic and the shifters' inputs |
| gnd | supply | 0 V | |
| iref | current input | into the bias block from vdd | 1 uA |
| vref | input | 1.2 V through 1 kohm | OTA common mode and zero of the held output |
| pd0 to pd31 | analog | photodiode nodes | 10 pA to 10 nA; 2.21 to 2.95 V at 10 pA over the corners |
| out | analog output | vref plus the held difference | 49 to 232 mV above vref when settled, over the corners at trim 0; 1 pF load |
| clk | input | 1.2 V logic | 2.048 MHz |
| rst_n | input | 1.2 V logic | asynchronous assertion, released through two flip-flops |
| valid | output | 1.2 V logic | high from cycle 11 to 63 of a line while out is held, low through the first frame after reset |
| trim[5:0] | input | 1.2 V logic | slope-trim offset in steps, two's complement, 0 for the signed-off gain, clamped to -21 to +13, taken at row 0 of the next frame (section "Slope trim") |
| trim_load | input | 1.2 V logic | strobe that stages trim, asynchronous to clk |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 3.0 to 3.6 V |
| logic supply vddl | 1.2 V (1.08 to 1.32 V) |
| temperature | 0 to 70 C |
| reference current | 1 uA into iref |
| vref | 1.2 V through 1 kohm |
| clock | 2.048 MHz, line 31.25 us, frame 1 ms |
| photocurrent | 10 pA to 10 nA; dark current of the photodiode model 0.5 pA at 70 C, halving every 8 K |
| output load | 1 pF (the next stage's sampling capacitor) |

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
- Plots: the held output, the fixed-pattern noise and the settling come from
  `benches/plot_datasheet.py` on the folder of the CI run of 96bc8bd. The slope against
  temperature comes from `make records` on commit 23fef93 (model fitted on the extracted cells),
  and the recovery plot from recover at tt on commit d0ee425, extracted, with the model's trace
  from the same records.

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
| hold_droop | at most 1 | 3.71 (tt) | 3.44 (tt) | mV | held output from cycle 15 to cycle 63; open, a drift of the simulation (section "Settling and recovery") |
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

On the schematic, frame and power at tt first stopped at 254 ns, where the sequencer's trim code
stepped from 0 to its reset code on an unmarked edge. The drive now holds the trim lines at the
reset code until that edge (commit f09477f), and both then ran through on the schematic, frame
past the cycle-0 event of row 18 where it had stopped before the trim network
(`doc/notes/solver_edges.md`). Their schematic figures come from those runs of f09477f; every
other schematic figure comes from the circuits of 96bc8bd, which differ only in that hold.

The charge-sensitive rows (kicks, open loop, held-output offset and the shifter's stress)
bracket silicon, because an extracted MOS loses part of its gate overlap and fringe capacitance,
which the kit's extraction does not restore, so the extraction reads them low. The schematic,
which keeps the model's whole estimate and none of the wiring loads, reads them high. With S1's
dummy at 0.45 um, centred between the two on the signed-off network, the held-output offset
(`cds_error`) was 2.16 to 2.36 mV on the schematic and -1.04 to -1.93 mV extracted. With the
trim network's 0.56 pF on inm the same charge moves the output about a quarter as much: 0.003
to 0.51 mV on the schematic and -0.23 to 0.27 mV extracted (the CI run of 96bc8bd). Both include the simulator's hold drift of
about -0.8 mV up to cycle 15 (`doc/notes/hold_drift.md`); without it they would read about
0.6 to 1.3 mV, so silicon's offset lies within about 1.5 mV of zero.

A figure in the sections below that names no run comes from the CI run of ae6fe4c, in which
the OTA, the switched-capacitor network and the pixel pair were extracted and the other cells
schematic. Those figures predate the drawn column, the cascoded shifter and the OTA's line swap,
and were not made again.

![held output against photocurrent](held_output.png)

## Headroom

At slow_cold (3.0 V, 0 C) pd sits at 2.21 V with 10 pA, so the load has 0.79 V from vdd, and the
column line at 1.24 V. With 110 nA in the pixel (10 nA of light and the calibration current) the
column is at 1.02 V in the worst of the 40 samples, against the sink's 1% compliance of 0.20 V:
820 mV of margin where the specification asks 400 mV above ground. The held output spans 49 to
232 mV above vref over the corners at trim 0 and 50 to 195 mV at the table's code, inside the
OTA's range of vref - 0.1 to vref + 0.4 V; code 63 at fast_hot would reach about 258 mV, an estimate from the gain
at that code. The
open-loop excursion at the end of auto-zero adds at most 15 mV at the corners and 12 mV over the
samples, a quarter of what it was with 75 fF on inm (the CI run of 96bc8bd). At fast_hot pd at
10 pA is 2.95 V and the column 2.04 V.

## Slope and temperature

The slope is UT ln10 at pd (59.4 mV/dec at tt), times the follower's gain (0.85 to 0.86),
times the closed-loop gain of the amplifier (1.000 at trim 0, see the column model). Untrimmed
(trim 0) it is 45.2, 50.0 and 56.9 mV/dec at slow_cold, tt and fast_hot, and over 0 to 70 C at
tt the model gives a least-squares temperature coefficient of 3128 ppm/C of the slope at 27 C,
set by UT and close to the 3300 ppm/C of 1/T at room temperature (`make records` on commit
23fef93, `doc/model_records.md`). At the trim table's code it is 46.7, 47.1 and 47.7 mV/dec
(row `trim_slope`, the CI run of 96bc8bd); the section "Slope trim" gives the rest. Over the 40
mismatch samples the slope's sigma is 0.067 mV/dec at trim 0.

## Fixed-pattern noise

Before correction, the column line at the signal level of a 1 nA pixel spreads by 13.4 mV
sigma over the 40 samples, from the load's and the follower's thresholds. After the double
sample the held outputs spread by 0.43 mV at 10 pA, 0.37 mV at 1 nA and 0.33 mV at 10 nA, from
the follower's gain, the calibration current and the switches' injection (the CI run of
96bc8bd).

![fixed-pattern noise](fpn_histogram.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output
noise is an estimate. Two `.noise` analyses from 1 Hz to 1 GHz are made on the column with a
10 pA pixel. In the auto-zero state, every charge sampled on inm at the end of auto-zero is
referred to out through Cf, weighted by unit counts, so the estimate holds at any trim code: the
noise across Cin's fixed units and the set bits, across the clear bits (on vref), and across Cf
itself. The amplify state with 100 nA in the pixel is seen at out. The two samples are
independent, so they add in power: 0.41 mV rms at tt and 0.45 mV rms at fast_hot at trim 0, and
0.42 to 0.47 mV rms at fast_hot over the ends of the code (rows `noise`, `trim_noise_low`,
`trim_noise_high`, the CI run of 96bc8bd), against a stretch limit of 1 mV rms. The sum reads
about 13% more than the earlier estimate through v(col, inm), which left out the charge sampled
across Cf (schematic at tt: 0.379 mV rms with the old bench on commit 2902b46, 0.430 mV rms with
the new one on bfe4ed8).

## Settling and recovery

After select the column settles into 2 mV within 219 ns and the output within 214 ns; after
calibration switching within 564 and 664 ns (fast_hot, the slowest, extracted, CI run of
96bc8bd). At trim code 63, where every trim unit loads col, they are 245, 227, 621 and 724 ns
(rows `trim_settle_*`, limit 1000 ns). The trim network's 257 units and their drawn wiring
(about 240 fF on f and 185 fF on col, in the extraction of the drawn cell on commit ae46f5d) slow the settling after calibration by about 200 ns
against the signed-off column. A 10 pA pixel is back within 2 mV of its level 326 to 442 us
after its calibration ends, against 970 us before its next sample; the model gives 328 to
446 us (`make records` on commit 23fef93).

In simulation the held output falls by about 0.16 mV/us while valid is high, so `hold_droop`
reads 0.81 to 3.44 mV from cycle 15 to cycle 63 (limit 1 mV) and stands open in
`signoff/pending`. This is ngspice's rounding on the 55 mohm top-plate resistor of each of the
kit's 257 capacitor units, not a leak: with the kit's capacitor law alone the same units hold
within 0.001 mV at fast_hot (`doc/notes/hold_drift.md`, `tests/test_hold_units.py`). The drift
adds about 0.8 mV to every row by cycle 15 and so leaves slope and span alone.

![settling after select and calibration](settling.png)

![recovery at 10 pA](recovery.png)

## Power

The column takes 40.7 uW at 3.3 V, 27 C, typical, from vdd, vddl and the reference current,
over one line (the CI run of 96bc8bd). The sequencer serves every column of a sensor and is
reported apart: 14.5 uW at the typical Liberty corner (1.2 V, 25 C), with the switching activity
of its gate-level testbench, and 8352 um2 of cells (505 cells, 97 flip-flops, trim logic
included) in a 150 x 150 um block, from the flow run named in the section "Sequencer".

## Gate stress at 3.6 V

At the top of the supply range the devices whose gates swing rail to rail at 3.3 V see 3.6 V
across the oxide while they are on: the shifters' cross-coupled PMOS and output inverters and
the break-before-make stage. That is 0.3 V above the kit's rating of 3.3 V, which holds for L of
0.6 um and more at 27 C. The switches see vdd less the node that they pass, at most 2.95 V (a
calibration switch that is off, with pd at 10 pA). Every hv device of the column has L of at
least 0.6 um except two kinds, which see only the pixel's and the OTA's own levels: the pixel
follower (0.45 um) holds vdd less pd from gate to drain, 0.65 V at 10 pA and about 1 V at the
calibration level at fast_hot, and the OTA input pair (0.5 um) holds about 1 V, its gate at vref
and its drain on the folding node. Those two figures are read from the operating levels and are
not bounded by a row.

In the shifter, `ls_gate_stress` finds no hv device shorter than 0.6 um. Each latch node is
pulled down through a thin-oxide NMOS under an hv cascode whose gate is on vddl, so a falling
input edge lands on the cascode's source, which stays below vddl - Vth, and the latch node no
longer dips below gnd (review M1). Over the ls bench the largest hv gate voltage less vdd is
0.048 V at fast_hot and the largest forward junction voltage 0.053 V at slow_cold, extracted
(`signoff sim signoff/hinlog.toml ls` on commit 468bc77), and 0.048 V and 0.083 V on the
schematic (`signoff run signoff/hinlog_schematic.toml` on commit f24ea2d), against 0.1 V and
0.2 V. The signed-off shifter read 0.44 V for both.

The thin-oxide pull-down of the side that is off leaks from vdd through its cascode. One
shifter draws 125 pA from vdd at tt and 0.87 nA at fast_hot while static, and 15 pA and 2.5 nA
from vddl through its input inverter (extracted, the same run), so the 73 shifters take about
31 nW at tt.

## Power-up and reset

- Bring vddl up before vdd, or hold rst_n low until both are up. While vddl is down the level
  shifters hold any state, and with az and amp both low S1, S2 and S3 tie out to vref.
- rst_n low drives az high and every other output low, so the OTA sits in unity gain and out
  stays near vref. The first line after release is row 0.
- A reset voids the line in progress. valid stays low through the whole first frame after
  release, because a row calibrated less than 1 ms before the reset has not recovered.

## Sequencer

The sequencer goes through the kit's stock OpenROAD flow (`flow/run.sh`) at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The slacks are taken with one corner
loaded at a time and a 5% derate on every cell and net delay.

| figure | value |
|---|---|
| detailed-route violations | 0 |
| worst setup slack, slow / fast | 9.09 / 9.62 ns (the 10 ns bound on rst_n; clocked paths have about 390 ns) |
| worst hold slack, slow / fast | 0.345 / 0.114 ns |
| cells, flip-flops | 505, 97 |
| standard-cell area | 8352 um2 |
| power at typical | 14.5 uW, averaged over the testbench |

These come from the flow bench of the CI run of 96bc8bd, whose sequencer holds the trim logic
with trim 0 at unit code 50, and the testbench whose activity gives the power. Its own testbench and the bench around
the column model pass on the RTL and on the routed netlist.

## Slope trim

The held output's slope is UT ln10 through the load's slope factor, the follower's gain and
Cin/Cf, so it follows absolute temperature, from 45.6 mV/dec at 0 C to 56.4 mV/dec at 70 C at
tt (model, `make records` on commit 23fef93). The system reads the temperature, writes the trim that the table below gives for it, and
the column's gain then holds the slope at 47 mV/dec within 1 mV/dec over 0 to 70 C.

### Network

Every capacitor of `hinlog_sc` is built from one cap_cmim unit of 1.14 x 1.145 um (2.14 fF),
the smallest that meets MIM.f. Cf is 122 units, Cin is a fixed part of 72 units and six binary
trim bits of 1 to 32 units, and every top plate is on inm. A set bit puts its units' bottom
plates on col through a transmission gate, a clear bit holds them on vref, so the capacitance on
inm, and with it both loops' feedback factor, stability and settling, is the same at every code,
and only col's load moves with it. The gain is (72 + code) / 122 of the signed-off gain, with
unit code = 50 + trim.

| figure | nominal | drawn cell, extracted, three corners |
|---|---|---|
| gain at trim 0 (code 50) | 1 | 1.0017 to 1.0019 |
| gain at trim -21 (code 29) | 0.828 | 0.8305 to 0.8309 |
| gain at trim +13 (code 63) | 1.107 | 1.1093 to 1.1097 |
| step at code 29 | 0.99% | 0.990% |
| step at code 50 | 0.82% | 0.854 to 0.861% |
| Cf with its wiring | 261 fF | 265 to 312 fF |

These are the rows `sc_gain`, `trim_gain_low`, `trim_gain_high` and `trim_step` of
`signoff/hinlog_sc.toml`, in the CI run of 96bc8bd. Bit 0's single unit sits at the centre of the array and
carries about 5% more wiring than the average unit, which is why the step at code 50 is 0.86%
rather than 0.82%. The 257 units are placed common-centroid in one orientation inside a ring
of 72 dummies, with the top plates strapped by TopMetal1 bars 1.64 um wide. The six trim lines
are static 1.2 V lines from the sequencer through six more `hinlog_ls` (73 in all). The
switches' junctions and leakage land on col and vref, which are driven, and never on inm: at
fast_hot, with col at 1.0 or 2.1 V, the drawn cell draws under 1 pA from col and from vref at
codes 29 and 63 (a DC operating point of the cell extracted in the CI run of 96bc8bd, in a deck
that is not part of the project).

### Interface

| register | cleared by reset to | loaded |
|---|---|---|
| staged | trim 0 | from trim, clamped to -21 to +13 steps, two to three clocks after trim_load rises (up to four if the first synchronising flip-flop resolves late) |
| active (trim_code) | trim 0, unit code 50 | from the staged register on the edge that starts row 0 |

- The system holds trim_load for at least three clocks and keeps trim stable until one clock
  after trim_load falls. trim_load passes two synchronising flip-flops, and the bus is taken on
  the edge after the strobe leaves the second one, so a bus that changes bit by bit around the
  strobe gives the old or the new code and nothing else.
- The code changes only at the start of a frame, so a frame is read at one gain. The first
  frame after a reset always runs at trim 0, and a code staged before the start of a frame
  takes effect at its row 0.
- The clamp keeps every code within 35 to 65 mV/dec at every corner: code 29 at slow_cold
  gives about 37 mV/dec, code 63 at fast_hot about 63 mV/dec (estimates from the untrimmed
  slopes of the CI run of 96bc8bd and the drawn cell's gains at those codes).
- The rows trim_reset, trim_capture, trim_midframe, trim_skew and trim_clamp count the errors
  of each case in the sequencer's testbench, and the gate_trim rows count them again on the
  routed netlist; all read 0 in the CI run of 96bc8bd. The planted fault trim_one_flop (one
  synchronising flip-flop) is caught by trim_skew.

### Table

`doc/trim_table.md` lists the temperatures at which the code changes, from trim +4 at 0 C to
-20 at 70 C, one step about every 2.5 C. `model/trim_table.py` computes them from the column
model's typical slope from 0 to 70 C (`make records` on commit 23fef93, model fitted on the
extracted cells), and takes a step where the two neighbouring codes miss 47 mV/dec by the same
amount, so the residual of the model at tt stays within half a step (0.41 to 0.49%). The table
assumes a temperature reading within 1 C, which is 0.32% of slope. The whole-column benches
take the table's code through `benches/trim_table.inc`.

### Residual after trim

| where | temperature | trim | untrimmed | trimmed | from 47 mV/dec | source |
|---|---|---|---|---|---|---|
| tt, 3.3 V | 27 C | -7 | 49.97 | 47.11 | +0.22% | resp, extracted, CI run of 96bc8bd |
| slow_cold, ss, 3.0 V, passives wcs | 0 C | +4 | 45.21 | 46.69 | -0.65% | the same |
| fast_hot, ff, 3.6 V, passives bcs | 70 C | -20 | 56.91 | 47.66 | +1.40% | the same |

Over 0 to 70 C the model at the table's code gives 46.65 to 47.30 mV/dec at tt, ss and ff
(3.3 V, typical passives), against 45.4 to 56.6 mV/dec untrimmed (`make records` on commit
23fef93, `doc/model_records.md`). At the ten crossings of `make crossings`
the whole column reads 46.70 to 47.57 mV/dec at the table's code (section "Crossings").

The column-to-column spread is stated apart, because a column's own mismatch is not in the
table: the slope's sigma over the 40 mismatch samples at slow_cold is 0.067 mV/dec at trim 0
(`slope_spread`, the CI run of 96bc8bd), and it scales with the gain.

![slope against temperature, trimmed and untrimmed](slope_temperature.png)

## Column model

`model/hinlog_col.sv` is a real-number model of the column in SystemVerilog. pd follows the
load's law, PD0 - NUT ln(I / 1 nA) - NUT sqrt(I / ISPEC), and relaxes towards it after every
select, deselect and calibration edge with the load's large-signal form and
tau = C NUT / (Iph + Idark). The select kick is a step of pd at select, and the opposite step at deselect. The follower is
second-order, the calibration current is shared among the pixels whose switch is on (the keeper
takes its share while calen is low), and the amplifier stores the column at the end of auto-zero
and settles to vref + OFFSET + G (stored - col). The model takes the sequencer's trim_code as
the column does: G = (Cin/Cf) ((72 + code) / 122) / (1 + (257/122) / A0), where Cin/Cf is the
fitted gain at code 50 and 257/122 is the loop's noise gain, which no code changes because
every unit stays on inm. The model bench fits every parameter at each corner from block runs
(pixel at DC with and without the calibration current, a select transient at 10 pA and 0.5 nA,
the amplifier's two calibration steps and a small step, and the OTA at DC). The table gives the
model bench's figures in the CI run of 96bc8bd, fitted on the extracted cells. The gain law at
the ends of the code holds within 0.18% on the extraction (`make records` on commit 23fef93).

The effective Cin/Cf at code 50 is 1.0006, against the drawn sc cell's 1.0017 on its own. Until
commit caba8fa it was 0.968 to 0.973, because the OTA's inm and out port lines ran 0.41 um apart
in Metal3 and coupled 2.09 fF from inm to out, in parallel with Cf, which was then 75 fF
(`doc/notes/closed_loop_gain.md`). The OTA's inm and fold_m lines (and inp and fold_p) now swap
places, and Cf is 122 units of 2.14 fF, so what is left from inm to out moves the gain by under
0.1%.

The held-output offset includes the simulator's hold drift up to cycle 15 (about -0.8 mV, see
"Settling and recovery"), and the amplifier's time constant, now about 77 ns, is fitted with
that drift taken out (`doc/notes/fit_settling_drift.md`).

| parameter | slow_cold | tt | fast_hot |
|---|---|---|---|
| pd slope (mV/dec) | 54.17 | 59.37 | 67.62 |
| pd capacitance (fF) | 55.6 | 57.1 | 58.6 |
| select kick on pd (mV) | -1.22 | -1.25 | -1.19 |
| follower gain | 0.849 | 0.856 | 0.859 |
| calibration current (nA) | 100.1 | 100.7 | 102.3 |
| Cin/Cf at code 50, effective | 1.0006 | 1.0006 | 1.0007 |
| OTA gain (dB) | 76.8 | 76.7 | 76.2 |
| held-output offset (mV) | -0.16 | -0.31 | 0.20 |
| amplifier time constant (ns) | 78.4 | 76.6 | 76.2 |
| model slope (mV/dec) | 45.20 | 49.93 | 56.83 |
| transistor slope, reduced column (mV/dec) | 45.24 | 50.00 | 56.94 |
| slope error (%) | 0.10 | 0.15 | 0.21 |

The model also carries the records that are too long for CI (`make records` on commit
23fef93, `doc/model_records.md`): the slope from 0 to 70 C at tt, ss and ff, untrimmed and at
the table's code, a frame of 32 rows at each corner (worst deviation 0.84 mV at tt) and the
recovery over a frame.

## Crossings

Outside CI, the whole-column resp bench ran at the trim table's code for the temperature at ten
crossings of the rated range, every leaf cell extracted (`make crossings`, the section "resp at
trim_from_table=1" of `doc/crossings.md`, on commit b6f4001). Every trimmed slope held
47 +- 1 mV/dec:

| crossing | trim | trimmed slope (mV/dec) |
|---|---|---|
| ss, 3.0 V, 0 C, passives bcs | 4 | 46.70 |
| ff, 3.0 V, 70 C, passives wcs | -20 | 47.19 |
| ff, 3.6 V, 0 C, passives bcs | 4 | 47.46 |
| ss, 3.0 V, 70 C, passives wcs | -20 | 46.86 |
| ss, 3.6 V, 70 C | -20 | 47.37 |
| sf, 3.0 V, 0 C | 4 | 46.80 |
| fs, 3.0 V, 0 C | 4 | 46.98 |
| sf, 3.6 V, 0 C | 4 | 47.26 |
| sf, 3.6 V, 70 C | -20 | 47.47 |
| fs, 3.6 V, 70 C | -20 | 47.57 |

The other sections of `doc/crossings.md` were generated on commit 3d8a41b, before the trim
network, and were not run again: each block's shortest bench, kick, recover and the
whole-column benches resp and power at the same ten crossings, and five mismatch samples of the
fpn bench at fs, 3.6 V, 70 C. All 100 runs ran through, and every figure held its row's limit,
the two rows of review M1 included. The extremes were (at trim 0, signed-off network):

| crossing | slope (mV/dec) | span (mV) | out after cal (ns) | recovery (us) | kick (mV) | gap (ns) | power (uW) | ls delay (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, 3.0 V, 0 C, passives bcs | 44.9 | 134 | 377 | 326 | 1.20 | 31.1 | 36.9 | 3.77 |
| ff, 3.0 V, 70 C, passives wcs | 56.0 | 167 | 509 | 442 | 1.51 | 40.9 | 37.1 | 3.56 |
| ff, 3.6 V, 0 C, passives bcs | 45.6 | 136 | 380 | 344 | 1.19 | 20.9 | 44.7 | 2.25 |
| ss, 3.0 V, 70 C, passives wcs | 55.6 | 166 | 512 | 420 | 1.50 | 49.1 | 36.8 | 4.46 |
| ss, 3.6 V, 70 C | 56.2 | 168 | 496 | 420 | 1.47 | 35.2 | 44.7 | 4.17 |
| sf, 3.0 V, 0 C | 45.0 | 135 | 394 | 330 | 1.21 | 31.5 | 36.8 | 3.36 |
| fs, 3.0 V, 0 C | 45.2 | 135 | 394 | 339 | 1.21 | 31.6 | 36.8 | 3.21 |
| sf, 3.6 V, 0 C | 45.4 | 136 | 403 | 331 | 1.17 | 25.4 | 44.6 | 3.31 |
| sf, 3.6 V, 70 C | 56.3 | 168 | 494 | 425 | 1.47 | 32.6 | 44.8 | 3.77 |
| fs, 3.6 V, 70 C | 56.5 | 169 | 494 | 436 | 1.48 | 32.3 | 44.8 | 3.50 |

vddl was 1.32 V at ff, 3.6 V, 0 C and 1.08 V at every other crossing. At sf, 3.6 V, 0 C with
vddl at 1.08 V, where the shifter's pull-downs fight its loads hardest, its delay is 3.31 ns
(limit 20 ns). The open-loop excursion
over the five mismatch samples at fs, 3.6 V, 70 C was 51.5 to 54.0 mV (limit 150 mV).

## Drawn cells

Every leaf cell is drawn from the kit's PCells, the core by `layout/hinlog_core.py` and the
sink, calibration source, bias, break-before-make stage and level shifter by
`layout/hinlog_column.py`. The sink unit, the ten series units of the calibration source and the
bias block's reference and copy units are one 4/2 um device in one orientation, with dummies at
the row ends; in the bias block the reference and copy strings interleave unit by unit, and the
rhigh resistors have a dummy on each side. The level shifter is drawn at a pitch of 6.8 um, so
the row of 73 tiles to 496.4 um. Each cell passes the kit's DRC deck and LVS in its
configuration of kind analog, and its row is simulated on its extraction, in the CI run of
96bc8bd.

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

![hinlog_ota](hinlog_ota.png) ![hinlog_sc](hinlog_sc.png) ![hinlog_pix2](hinlog_pix2.png)

![hinlog_sink](hinlog_sink.png) ![hinlog_cal](hinlog_cal.png) ![hinlog_bias](hinlog_bias.png)
![hinlog_nov](hinlog_nov.png) ![hinlog_ls](hinlog_ls.png)

All eight side by side at one scale:

![drawn cells](hinlog_cells.png)
