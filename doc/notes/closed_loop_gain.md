# Closed-loop gain of the amplifier

The amplifier's gain is Cin/Cf, and both are one 7 x 7 um cap_cmim unit (74.6 fF at tt). The
model bench fits an effective Cin/Cf of 0.971 at tt (0.973 at slow_cold, 0.968 at fast_hot) from
the two calibration steps of `model/cds_step.sp`, while the drawn sc cell alone measures 0.998.

The difference is one wire in the OTA. The extracted hinlog_ota couples 2.09 fF from inm to out
(`Cw41 inm out` in the extracted netlist). Its inm and out port lines are Metal3 lines at x = 2.0
and 2.8 um (`OTA_LINE_X` in `layout/hinlog_core.py`), 0.41 um apart from the bottom edge of the
cell to the input pair, about 20 um. In the closed loop that capacitance is in parallel with Cf,
so the gain is Cin / (Cf + 2.09 fF). The sc_cell bench measures the sc cell on its own and never
sees it. Because the wire does not scale with the MIM corners, it takes 2.4% of the gain with the
MIM 10% large (slow_cold, cap wcs), 2.7% at tt and 3.0% with the MIM 10% small (fast_hot, cap
bcs), which is the whole of the corner spread of the fitted figure.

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

## Mending it

The coupling can be moved off the feedback path in the OTA's layout. Swapping the x of the inm
and fold_m lines, and of inp and fold_p to keep the pair mirrored, puts fold_m (a cascode source)
between inm and out. On a copy of `layout/hinlog_core.py` this passed the kit's DRC and LVS in a
copy of `signoff/hinlog_ota.toml`, and the extraction gave 0.29 fF from inm to out (from 2.09) and
an unchanged A0 of 6868. The closed-loop gain rose to 0.9937 at tt. The product layout was not
changed. Until it is, a trim table must rest on the column's gain, not on the sc cell's Cin/Cf.

## Runs

The netlists came from `signoff sim CONFIG grab --corner CORNER -j 1 --out DIR` (with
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

Not run: the OTA's own benches (stab, settle, noise) and the model bench with the swapped lines,
and the wiring between the OTA and the sc cell, which no bench extracts because hinlog_cds is
included as a schematic.
