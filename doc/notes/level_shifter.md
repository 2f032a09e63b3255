# hinlog_ls: the edge undershoot (review M1)

## Pull-downs at 0.6 um

Both pull-downs of the level shifter were 8/0.45 um, sized on the reasoning that their gates
see vddl only. The one that is off holds the whole vdd from gate to drain, though, and the kit
rates 3.3 V across the gate only for L of 0.6 um and more (design review, L5). They became
11/0.6 um at ng = 2, the old W/L, and `ls_gate_stress` found no hv device shorter than 0.6 um
in the cell.

## Status

The column runs the shifter with 11/0.6 um hv pull-downs on the latch nodes, as signed off, and
review M1 is open: `ls_stress_over_vdd` reads 0.53 V at fast_hot (limit 0.1 V) and
`ls_junction_forward` 0.44 V at tt (limit 0.2 V). Both rows stand in `signoff/pending`. The
cascoded shifter below meets both, but the whole column did not run through with it. The
attempts are listed at the end of this note.

## Drawn cell

`layout/hinlog_column.py` draws the shifter that the column runs. The set half sits left of the
middle and the reset half is its mirror image, so rails, wells and thick oxide run on through a
row. The pitch is 6.8 um, so the row of 67 is 455.6 um long, and the cell is 22.9 um tall
(155.9 um2). From the bottom: the gnd rail, the input inverter in its vddl well, the vddl rail,
the two 11/0.6 um pull-downs with their gate bars below them, a second gnd rail, the output
inverters, the vdd rail and the cross-coupled loads. `signoff run signoff/hinlog_ls.toml` on
commit 8b0754b passed DRC and LVS (10 devices, 6 ports) and read `ls_delay` at 2.47 ns at
slow_cold on the extraction, which adds 16.6 fF of wiring.

With the extraction in the whole column, `signoff run signoff/hinlog.toml` on a fresh clone of
8b0754b met every row but frame and the two of M1. `ls_stress_over_vdd` and `ls_junction_forward`
read 0.437 V at fast_hot on the extraction (0.53 V and 0.44 V on the schematic). frame at tt
stopped with "Timestep too small" at 68.15 us, 31.6 ns after the az edge of row 2, where the
break-before-make stage closes amp's switch. At a relative tolerance of 1e-4 instead of 1e-3 the
same deck ran through (`signoff sim signoff/hinlog.toml frame --corner tt` in the same clone,
15.5 minutes on one core) with a fit deviation of 0.94 mV, so the frame deck now keeps 1e-4, as
fpn does (`doc/notes/fpn_timestep.md`).

## Undershoot of the latch nodes (review M1)

The wider pull-downs made the falling input edge worse. When in falls, the set pull-down turns
off while nset sits at 0 V, and nset then floats until the reset side has pulled nreset down far
enough to turn on the cross-coupled PMOS. While it floats, two charges are pushed out of it: the
gate charge of the 11 um pull-down as its gate falls, and the charge that the falling nreset
couples through the gate of the load whose gate is nset. nset dipped to -0.44 V at fast_hot.
With the other load's gate at vdd, 4.13 V stood across its oxide (about 4.16 V at ff, 3.6 V,
0 C), and the dip forward-biased the drain junctions on nset, which injects electrons into the
substrate of an image sensor. `ls_gate_stress` read 0 throughout, because it reads only hv
devices shorter than 0.6 um.

The first repair moved the input edge off the latch node:

- Each pull-down is now a thin-oxide NMOS of 1/0.13 um in series with an hv cascode of
  8/0.6 um whose gate is on vddl. The edge lands on the cascode's source, and the cascode keeps
  that node below vddl - Vth (0.94 V at most, at fast_hot), so thin oxide is safe there. At 1 um
  the thin-oxide device carries the drive of the old pair with a small part of its gate charge.
- Turning on, a cascode draws part of its channel charge from its drain and lifts the latch node
  above vdd for a moment. This bounds the cascode's width from above, while the fight with the
  loads at vddl 1.08 V, sf, 3.6 V, 0 C bounds it from below.
- The loads stay 0.3/1 um. At 0.3/2 um the worst excursion over the corners and crossings grew
  from 0.050 to 0.066 V, because the longer gate couples more of the other node's swing.
- The output inverters grew to 6/0.6 and 3/0.6 um. Their gates are most of the latch nodes'
  capacitance and divide down what is left of the kicks.

The sizes were chosen on the `ls` bench over the three corners and ten crossings. With them the
shifter still flips at vddl 0.9 V, sf, 3.6 V, 0 C, in 16 ns (schematic), against 20 ns at the
rated 1.08 V. Devices whose gate sees the whole vdd, or which hold vdd from gate to drain, keep
L of at least 0.6 um. The cascodes hold vdd - vddl.

The price is leakage. The thin-oxide pull-down on the off side leaks 0.12 nA from vdd at tt and
0.9 nA at fast_hot, where the hv pull-downs leaked 0.7 pA and 42 pA. The 67 shifters draw 8 nA
at tt (27 nW) while static, far inside the power budget.

## New figures

`benches/figures.py ls` prints two more figures from the node waves of the `ls` bench, which now
saves every inner node of the cell (inb, mid_set, mid_reset, nset, nreset).

| figure | what it is | old design, fast_hot |
|---|---|---|
| hv_over_vdd_v | largest gate to drain or gate to source voltage of any hv device, less vdd at the same instant | 0.53 V |
| junction_forward_v | largest forward voltage of any drain or source junction to its bulk | 0.44 V |

The first one is for a project row, at most 0.1 V at every corner.

## Results of the cascoded shifter

| corner | run | delay (ns) | swing (% of vdd) | hv_vgd_v (V) | hv_over_vdd_v (V) |
|---|---|---|---|---|---|
| tt | schematic | 2.94 | 100 | 3.338 | 0.038 |
| slow_cold | schematic | 3.66 | 100 | 3.028 | 0.028 |
| fast_hot | schematic | 2.80 | 100 | 3.648 | 0.048 |
| tt | extracted | 3.00 | 100 | 3.344 | 0.044 |
| slow_cold | extracted | 3.77 | 100 | 3.038 | 0.038 |
| fast_hot | extracted | 2.84 | 100 | 3.648 | 0.048 |

Over the eight crossings of `crossings/hinlog_crossings.toml`, with ss and ff at 3.0 and 3.6 V,
0 C added, the slowest edge is 4.05 ns schematic and 4.17 ns extracted (ss, 3.6 V, 70 C), the
swing is 100% everywhere, and hv_over_vdd_v is at most 0.050 V schematic and 0.049 V extracted
(ff, 3.6 V, 0 C). At the crossing sf, 3.6 V, vddl 1.08 V, 0 C the delay is 3.25 ns (schematic) and
3.32 ns (extracted). junction_forward_v is at most 0.083 V, where the input inverter's output
overshoots vddl.

## Runs

The schematic figures come from `signoff sim signoff/hinlog.toml ls --corner X`, the extracted
ones from `signoff run signoff/hinlog_ls.toml`, the cell's configuration of kind analog at
commit fbfa47d, and the crossings from a copy of `crossings/hinlog_crossings.toml` with the
extra corners.

## Attempts on M1

1. Cascoded shifter, thin-oxide pull-downs (the sizes above, drawn at a pitch of 6.8 um, DRC
   clean, LVS match). `hv_over_vdd_v` 0.048 V and `junction_forward_v` at most 0.083 V, extracted,
   at every corner. With it the whole column stopped with "Timestep too small, trouble with node
   iref" in `signoff run signoff/hinlog.toml` on commits 00e2105 and fbfa47d: resp and frame at
   tt, the model bench at tt and fpn sample 9 at slow_cold, each at an amp, cal or select edge.
   The same decks ran through with the old shifter. A 1 pF filter on iref
   (`doc/notes/hinlog_bias.md`) moved the stops but did not end them. resp at tt with a relative
   tolerance of 1e-4 instead of 1e-3 ran through in nine of nine mismatch samples, but fpn
   sample 9 at 1e-4 stops at the same instant every time, so the tolerance only makes the
   stops rarer.
2. The same cascodes over the hv pull-downs (11/0.6 um). `hv_over_vdd_v` 0.16 V at fast_hot,
   and resp at slow_cold and frame at tt stopped the same way.
3. The thin-oxide cascoded shifter with a 0.3/0.13 um thin-oxide PMOS from each pull-down's
   drain to vddl, so that node never floats. `hv_over_vdd_v` at most 0.039 V over seven corners
   and crossings, frame at tt ran through, and resp at fast_hot and five of ten mismatch samples
   of resp at tt stopped.
4. The signed-off topology resized, schematic ls bench over seven corners and crossings:

| pull-downs | output inverters (p/n) | hv_over_vdd_v, worst | delay, worst |
|---|---|---|---|
| 11/0.6 ng 2 | 6/3 um ng 2 | 0.35 V | 3.4 ns |
| 5.5/0.6 ng 2 | 6/3 um ng 2 | 0.24 V | 3.5 ns |
| 4/0.6 | 6/3 um ng 2 | 0.21 V | 4.2 ns |
| 5.5/0.6 ng 2 | 12/6 um ng 4 | 0.15 V | 5.8 ns |
| 4/0.6 | 12/6 um ng 4 | 0.13 V | 7.0 ns |
| 3/0.6 | 12/6 um ng 4 | 0.10 V | 8.4 ns |
| 4/0.6 | 24/12 um ng 8 | 0.075 V | 12.8 ns |

The last line meets both rows with the delay inside 20 ns, at the cost of output inverters
twelve times the signed-off size.

5. That last line in the whole column, schematic, with 16 mismatch samples: resp stopped at tt
   and in 13 of 16 samples, frame at tt and in 15 of 16 samples, all on iref, while resp at
   slow_cold and fast_hot and the 16 fpn samples ran through.

So the stops do not need the cascode. They grow with the drive of the shifter's output
inverters, which set how hard the switch lines (sel, cal, az, amp) are driven: the signed-off
2/1 um inverters run through, the 6/3 um ones of attempts 1 and 3 stop now and then, and the
24/12 um ones stop in most runs. The cascoded shifter with 2/1 um inverters also stopped, in one
resp run at tt of one, so the drive is not the whole story. The next attempt should keep the output edge of the
signed-off shifter and move the undershoot off the latch in another way, and the column's
solver trouble at sharp switch edges is worth a look of its own.

These figures come from `signoff sim` runs of the ls, resp, frame and fpn benches on copies of
the tree with each change, on the circuits of commit fbfa47d, and for attempt 5 on those of
commit c733587.

6. The stops themselves, with the resized shifter of attempt 5 in the whole column. Every stop
   falls on one event: the sequencer's outputs at cycle 7 of a row, 10 ns after the clock edge,
   where cal[k] and calen rise (6.60 us is cycle 7 of row 0, and 37.85, 69.10, 100.35, 131.60 and
   162.85 us are cycle 7 of rows 1 to 5). The analog solver lands a step exactly on that event and
   then fails the next step at every size down to 3e-19 s. Each change below was run on the deck
   of a stopped run (resp at tt, which stops after 22 s), and the ones that ran through there were
   run again over eight mismatch samples:

| change | the stopped deck | eight samples |
|---|---|---|
| itl4 = 100 | stops at the same event | |
| trapezoidal integration, klu or sparse solver, pivrel 1e-2 | stops, at another cycle 7 for some | |
| no 1 pF on iref | stops at the same event | |
| dac_bridge edges of 2 ns | stops at another cycle 7 | |
| ideal resistors for the two rhigh resistors of the bias | runs through | 8 of 8 stop |
| rshunt 1e16 on every node | runs through | 6 of 8 stop |
| 2 kohm between each bridge and its kit buffer | | 7 of 8 stop |

   So the stop is tied to the calibration event and to the shifter's edge, but not to the bias
   node that ngspice names, to the bridges' step or to the matrix solver, and we have not found
   its cause. These runs are plain ngspice runs of decks that `signoff sim` wrote on commit
   c733587 with the attempt-5 shifter, each with one change.

7. The cascoded shifter of attempt 1 again (schematic and drawn cell of commit fbfa47d, which
   passed its own configuration on commit c46cefe), now with resp, power and frame at a relative
   tolerance of 1e-4 like the other whole-column benches. `signoff run signoff/hinlog.toml` on a
   clone of c46cefe with these changes stopped in fpn sample 9 at slow_cold at 12.29 us, the
   same instant as in attempt 1, and the run was ended there.

The column keeps the signed-off shifter, drawn as above, and both rows of M1 stay unmet with the
figures in the status above.
