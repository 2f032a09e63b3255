# hinlog_ls: the edge undershoot (review M1)

## Cause

The signed-off shifter had 11/0.6 um hv pull-downs straight on the latch nodes. When in fell,
the set pull-down turned off while nset sat at 0 V, and nset then floated until the reset side
had pulled nreset down far enough to turn on the cross-coupled PMOS. While it floated, two
charges were pushed out of it: the gate charge of the 11 um pull-down as its gate fell, and the
charge that the falling nreset coupled through the gate of the load whose gate is nset. nset
dipped to -0.44 V at fast_hot, so 4.13 V stood across the other load's oxide and the drain
junctions on nset were forward-biased, which injects electrons into the substrate of an image
sensor. `ls_gate_stress` read 0 throughout, because it reads only hv devices shorter than
0.6 um.

## Design

The shifter in the column moves the input edge off the latch node.

- Each pull-down is a thin-oxide NMOS of 1/0.13 um in series with an hv cascode of 8/0.6 um
  (two fingers) whose gate is on vddl. The edge lands on the cascode's source, and the cascode
  keeps that node below vddl - Vth (0.94 V at most, at fast_hot), so thin oxide is safe there.
  At 1 um the thin-oxide device carries the drive of the old pair with a small part of its gate
  charge.
- Turning on, a cascode draws part of its channel charge from its drain and lifts the latch
  node above vdd for a moment. This bounds the cascode's width from above, while the fight with
  the loads at vddl 1.08 V, sf, 3.6 V, 0 C bounds it from below.
- The loads stay 0.3/1 um. At 0.3/2 um the worst excursion over the corners and crossings grew
  from 0.050 to 0.066 V, because the longer gate couples more of the other node's swing.
- The output inverters are 6/0.6 and 3/0.6 um. Their gates are most of the latch nodes'
  capacitance and divide down what is left of the kicks.
- Devices whose gate sees the whole vdd, or which hold vdd from gate to drain, keep L of at
  least 0.6 um. The cascodes hold vdd - vddl.

The price is leakage. The thin-oxide pull-down on the off side leaks from vdd through its
cascode: 125 pA at tt and 0.87 nA at fast_hot for one shifter, extracted (`signoff sim
signoff/hinlog.toml ls` on commit 468bc77), where the hv
pull-downs leaked 0.7 pA and 42 pA. The 67 shifters draw about 8 nA at tt (29 nW) while static.

## Drawn cell

`layout/hinlog_column.py` draws the cell at a pitch of 6.8 um (a row of 67 is 455.6 um) and
22.0 um tall (149.8 um2). The set half sits left of the middle and the reset half is its mirror
image, so rails, wells and thick oxide run on through a row. From the bottom: the gnd rail, the
thin-oxide pull-downs and the input inverter's NMOS, the in and inb bars, the inverter's PMOS in
its vddl well, the vddl rail (which is also the cascodes' gate bar), the cascodes, a second gnd
rail, the output inverters, the vdd rail and the cross-coupled loads.

## Why it took seven attempts

The cascoded shifter met both rows on its own bench from the start (0.048 V extracted), but
with it the whole column stopped with "timestep too small" at switch edges, and so did every
other shifter that drove the switch lines harder than the signed-off one. The stops were the
solver's, not the shifter's: a switch edge that no time point bounds
(`doc/notes/solver_edges.md`). With the time points of `benches/timepoints.inc` the cascoded
shifter runs in every whole-column bench.

| attempt | change | shifter rows | whole column |
|---|---|---|---|
| 1 | thin-oxide pull-downs under hv cascodes, the design above | 0.048 V, 0.083 V | stopped in resp, frame, the model bench and fpn sample 9 |
| 2 | the cascodes over the 11/0.6 um hv pull-downs | 0.16 V | stopped |
| 3 | attempt 1 with a thin-oxide PMOS holding each cascode source at vddl | 0.039 V | stopped in resp at fast_hot and in 5 of 10 samples |
| 4 | the signed-off topology resized, 4/0.6 um pull-downs and 24/12 um output inverters | 0.075 V | not run |
| 5 | attempt 4 in the whole column, schematic, 16 samples | | resp stopped in 13 of 16, frame in 15 of 16 |
| 6 | attempt 5 with itl4, integration method, matrix solver, pivrel, bridge edges, resistors and rshunt changed one at a time | | each stopped or ran once and then stopped in most samples |
| 7 | attempt 1 with every whole-column bench at a relative tolerance of 1e-4 | | stopped in fpn sample 9 at slow_cold |
| 8 | attempt 1 with the time points at the switch edges | 0.048 V, 0.053 V | runs through |

The shifter rows are `ls_stress_over_vdd` and `ls_junction_forward`, worst over the corners.
Attempts 1 to 7 ran on commits fbfa47d, c733587 and c46cefe with copies of the tree. Attempt 8
is the column as it stands, extracted, in the clean-clone CI run of f20e3a1, with every
whole-column bench at the three corners, the 40 fpn samples and `make crossings` on 3d8a41b.
