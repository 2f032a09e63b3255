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

@@RESULTS@@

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

@@CITIME@@
