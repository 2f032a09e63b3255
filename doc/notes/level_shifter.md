# hinlog_ls: cascoded pull-downs and the edge undershoot

## Pull-downs at 0.6 um

Both pull-downs of the level shifter were 8/0.45 um, sized on the reasoning that their gates
see vddl only. The one that is off holds the whole vdd from gate to drain, though, and the kit
rates 3.3 V across the gate only for L of 0.6 um and more (design review, L5). They became
11/0.6 um at ng = 2, the old W/L, and `ls_gate_stress` found no hv device shorter than 0.6 um
in the cell.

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

We fixed it by moving the input edge off the latch node:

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

## Results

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

## Layout

`layout/hinlog_column.py` draws the cell at a pitch of 6.8 um and a height of 22 um (150 um2), so a
row of 67 is 456 um long. The set half is left of the middle and the reset half mirrors it. From
the bottom: the gnd rail, the thin-oxide pull-downs and input inverter with its vddl well, the
vddl rail that is also the cascodes' gate bar, then in one thick-oxide band the cascodes, a
second gnd rail, the output inverters, the vdd rail and the loads. Rails, both wells and the
thick oxide run across the whole width, so neighbours join. The cell and a row of three abutted
copies pass the kit's DRC deck, and LVS matches. The extracted netlist keeps the schematic's
net names, so the bench's probes of the inner nodes work on it unchanged.

## Runs

The schematic figures come from `signoff sim signoff/hinlog.toml ls --corner X`, the extracted
ones from `signoff run signoff/hinlog_ls.toml`, and the crossings from a copy of
`crossings/hinlog_crossings.toml` with the extra corners, with and without the layout key, all on
the circuits of commit 00e2105.
