# Closed-loop gain of the amplifier

The amplifier's gain is Cin/Cf, and both are one 7 x 7 um cap_cmim unit (74.6 fF at tt). Up to
commit bde6002 the model bench fitted an effective Cin/Cf of 0.971 at tt (0.973 at slow_cold,
0.968 at fast_hot) from the two calibration steps of `model/cds_step.sp`, while the drawn sc cell
alone measures 0.998. Commit caba8fa moves one wire of the OTA, and the fit is now 0.994 at tt
(0.9945 at slow_cold, 0.9933 at fast_hot), all on the extracted cells.

The difference was one wire in the OTA. The extracted hinlog_ota coupled 2.09 fF from inm to out
(`Cw41 inm out` in the extracted netlist). Its inm and out port lines were Metal3 lines at x = 2.0
and 2.8 um (`OTA_LINE_X` in `layout/hinlog_core.py`), 0.41 um apart from the bottom edge of the
cell to the input pair, about 20 um. In the closed loop that capacitance is in parallel with Cf,
so the gain was Cin / (Cf + 2.09 fF). The sc_cell bench measures the sc cell on its own and never
sees it. Because the wire does not scale with the MIM corners, it took 2.4% of the gain with the
MIM 10% large (slow_cold, cap wcs), 2.7% at tt and 3.0% with the MIM 10% small (fast_hot, cap
bcs), which was the whole of the corner spread of the fitted figure.

The extracted capacitances account for the fitted figure. Cin plus the sc cell's col-to-inm wire
(0.70 fF) over Cf plus the f-to-inm (0.71 fF) and inm-to-out (0.13 fF) wires of the sc cell and
the OTA's 2.09 fF gives 0.9711, 0.9736 and 0.9681 at tt, slow_cold and fast_hot, against fitted
0.9709, 0.9735 and 0.9679.

## Experiments

Every run is `model/cds_step.sp` as `model/fit.py` runs it, on commit 1b55c66, at tt unless the
table says otherwise. The gain is the held-output difference over the column-step difference, and
the change is in percent of the gain of the first row. The OTA's DC gain correction of fit.py
(A0 of 6868 at tt) adds 0.03% to every row alike and is left out.

| netlist | change | gain | change (%) |
|---|---|---|---|
| extracted | none (the model bench's fit) | 0.97063 | 0 |
| schematic | every cell from ip/ | 0.99943 | +2.97 |
| extracted | OTA inm-to-out wire (2.09 fF) deleted | 0.99754 | +2.77 |
| extracted | all 13 OTA wires on inm deleted | 0.99769 | +2.79 |
| extracted | all OTA wiring deleted | 0.99770 | +2.79 |
| extracted | all sc wiring deleted | 0.97238 | +0.18 |
| extracted | all wiring deleted | 0.99964 | +2.99 |
| schematic | 2.09 fF added from inm to out in the OTA | 0.97217 | -2.73 (of the schematic) |
| schematic | 1 fF added from inm to out in the OTA | 0.98621 | -1.32 (of the schematic) |
| extracted | S1, S2, S3 ideal (1 kohm on, vt 1.6 V), dummy removed | 0.97064 | +0.001 |
| schematic | S1, S2, S3 ideal, dummy removed | 0.99943 | 0.000 (of the schematic) |
| extracted | S1 ideal | 0.97063 | 0.000 |
| extracted | S2 ideal | 0.97056 | -0.007 |
| extracted | S3 ideal | 0.97063 | 0.000 |
| extracted | S1 dummy removed | 0.97085 | +0.023 |
| extracted | sc switches at pre_layout=1 (overlap and fringe restored) | 0.97068 | +0.005 |
| extracted | column driven through 1 ohm, not 35 kohm | 0.97063 | 0.000 |
| extracted | held outputs read 4 and 0.9 cycles later | 0.97064 | +0.001 |
| extracted | held outputs read 3 cycles earlier | 0.97063 | 0.000 |
| extracted | steps of 360 and 60 mV, not 260 and 60 | 0.97063 | 0.000 |
| extracted | steps of 160 and 60 mV | 0.97063 | 0.000 |
| extracted | steps of 260 and 160 mV | 0.97063 | 0.000 |
| extracted | both steps from 1.0 V, not 0.9 V | 0.97063 | 0.000 |
| extracted | OTA inm and fold_m lines swapped, and inp and fold_p (layout copy) | 0.99365 | +2.37 |

The ideal switches moved the held offsets by 8 to 10 mV and the gain by nothing, so the
switches' charge is the same at both step levels. The column reaches its source level to within
1 uV before each sample, so the column's settling and the step definition (col read at the end
of auto-zero and at the hold) contribute nothing either. The sc cell's own wiring takes 0.18%,
which is the sc_gain row's 0.998.

| corner | extracted | OTA inm-to-out wire deleted | all wiring deleted | schematic | lines swapped |
|---|---|---|---|---|---|
| slow_cold | 0.97322 | 0.99762 | 0.99966 | 0.99946 | 0.99420 |
| tt | 0.97063 | 0.99754 | 0.99964 | 0.99943 | 0.99365 |
| fast_hot | 0.96757 | 0.99728 | 0.99961 | 0.99936 | 0.99298 |

## The fix

Commit caba8fa swaps the x of the inm and fold_m lines, and of inp and fold_p to keep the pair
mirrored, so fold_m (a cascode source, low impedance) runs between inm and out. The schematic
does not change. The drawn OTA is the one tried on a copy of `layout/hinlog_core.py` on commit
1b55c66 (the last row of the experiments), and its GDS is the same shape for shape. The other
drawn cells are unchanged.

| extracted hinlog_ota, tt | bde6002 | caba8fa |
|---|---|---|
| inm to out (fF) | 2.09 | 0.29 |
| inm to fold_m (fF) | 2.00 | 2.12 |
| fold_m to out (fF) | 0.73 | 2.06 |
| all wiring (fF) | 99.24 | 99.15 |

fold_m now couples to both inm and out, but it is held by the folding cascode's source, so
neither coupling reaches the feedback path. `signoff run signoff/hinlog_ota.toml -j 2` on
caba8fa ended in SIGNOFF PASS (DRC, LVS, extraction and the ota_gain row), with an open-loop gain
of 76.77, 76.85 and 76.20 dB at tt, slow_cold and fast_hot (extracted), against 76.2 to 76.9 dB
in the CI run of c46cefe.

The model bench on the extracted cells of caba8fa gives the following (the earlier figures are
the datasheet's, from the CI run of ae6fe4c).

| model bench, extracted | slow_cold | tt | fast_hot | ae6fe4c, slow_cold / tt / fast_hot |
|---|---|---|---|---|
| cin_cf | 0.99448 | 0.99394 | 0.99329 | 0.973 / 0.971 / 0.968 |
| ota_gain_db | 76.817 | 76.737 | 76.164 | 76.8 / 76.7 / 76.2 |
| offset_mv | 4.601 | 6.420 | 8.307 | 4.66 / 6.59 / 8.64 |
| tau_amp_ns | 50.88 | 49.23 | 48.54 | 50.1 / 48.4 / 47.6 |
| model_slope_mv_dec | 44.921 | 49.596 | 56.409 | 43.97 / 48.45 / 54.97 |
| transistor_slope_mv_dec | 44.973 | 49.680 | 56.531 | 44.02 / 48.53 / 55.09 |
| slope_err_pct | 0.115 | 0.169 | 0.217 | 0.11 / 0.17 / 0.22 |

The transistor slope of the reduced column rose by 2.2%, 2.4% and 2.6%, as the gain did, and the
model follows it as closely as before. The whole column (resp at tt) gives 49.63 mV/dec.

The rows of the benches that hold the OTA, on the extracted cells of caba8fa:

| row | limit | slow_cold | tt | fast_hot |
|---|---|---|---|---|
| stability (deg) | at least 60 | 78.46 | 77.84 | 76.58 |
| stability_amp (deg) | at least 60 | 86.94 | 86.60 | 85.99 |
| settle_col_select (ns) | at most 1000 | 95.3 | 96.0 | 98.6 |
| settle_col_cal (ns) | at most 1000 | 275.9 | 302.7 | 342.6 |
| settle_out_select (ns) | at most 1000 | 116.5 | 124.6 | 132.7 |
| settle_out_cal (ns) | at most 1000 | 412.7 | 430.3 | 463.3 |
| openloop_corners (mV) | at most 150 | 41.2 | 47.1 | 52.5 |
| ota_current (uA) | 6 to 9 | 7.94 | stopped | 8.09 |
| cds_error (mV) | -15 to 15 | 3.29 | stopped | 6.46 |
| noise (mV rms) | at most 1 | 0.392 | 0.420 | 0.463 |
| model_slope (%) | at most 3 | 0.115 | 0.169 | 0.217 |
| model_ical (nA) | 90 to 110 | 100.1 | 100.7 | 102.3 |
| slope (mV/dec) | 35 to 65 | | 49.63 | |
| linearity (mV) | at most 12 | | 0.726 | |
| span (mV) | 105 to 195 | | 148.5 | |
| hold_droop (mV) | at most 1 | | 0.0113 | |

Every row that was measured is met. cds_error moved positive because the held output no longer
loses 2.7% of the 260 mV calibration step against the switches' offset (the model bench's
offset_mv), so the two no longer nearly cancel.

The cds bench stopped at tt. ngspice gave "Timestep too small" on vref at 7.46766 us, 26.3 ns
after the az and amp control edge at the end of auto-zero of the line under test (7.44141 us).
A copy of the deck that also saved the nodes of hinlog_cds shows az_switch falling 1.2 ns after
that edge and amp_switch still low when the run stopped, so the stop is where the break-before-make
stage of hinlog_nov closes amp. In the same stretch out runs open loop up to 1.235 V. The same
bench on the OTA of bde6002 (a configuration under build/ that differs only in the OTA's GDS) ran
through at tt with cds_error -1.32 mV and ota_current 7.98 uA. A copy of `benches/cds.sp` with
time points every 0.5 ns from 10 to 70 ns after each az and amp control edge, made by a source that
drives nothing, ran through on caba8fa with cds_error 4.77 mV and ota_current 7.98 uA. This is the
hazard of a self-timed edge that no source marks, and `benches/cds.sp` has no such window; the
bench was not changed here. Until it is, the cds rows at tt have no value on caba8fa.

## Runs

The experiments' netlists came from `signoff sim CONFIG grab --corner CORNER -j 1 --out DIR` (with
`--schematic` for the schematic rows), where CONFIG included `benches/column.toml` with the three
sign-off corners and added one command bench over the same cells that runs `model/cds_step.sp`
and `model/ota_dc.sp` as `model/fit.py` does and keeps `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.
Its baseline printed the fitted CIN_CF of 0.97091 at tt exactly, and 0.9735 and 0.96787 at
slow_cold and fast_hot against the datasheet's 0.973 and 0.968. The changed
rows are plain ngspice runs of copies of `model/cds_step.sp` and of those netlists with the one
change made. The driver and configuration were kept under build/ and are not in the repository.

One changed netlist stopped. With only the OTA's 2.00 fF inm-to-fold_m wire deleted, the run
stopped with "timestep too small" on vref at 17.233 us, 26 ns after az's control fell at the end
of line 2's auto-zero, which is about where amp closes.
That netlist is not a design, and the row with every OTA wire on inm deleted covers it.

The figures of the fix are from commit caba8fa, after `make layout`:

- `signoff run signoff/hinlog_ota.toml -j 2` for the OTA's sign-off and the extraction.
- `signoff sim signoff/hinlog.toml BENCH --corner CORNER -j 1 --out DIR` for stab, settle, cds,
  noise and model at tt, slow_cold and fast_hot and for resp at tt, two at a time.
- The control run and the deck with time points are `signoff sim` runs of configurations under
  build/ (the cells and benches of `benches/column.toml` and the sign-off corners), not in the
  repository.

Not run on caba8fa: the schematic benches (the schematic is unchanged), resp at slow_cold and
fast_hot, kick, recover, fpn and its mismatch samples, frame, power, pixdc, nov and ls, the
crossings and the records, and a whole `signoff run signoff/hinlog.toml`. The wiring between
the OTA and the sc cell is still not extracted by any bench, because hinlog_cds is included as a
schematic.
