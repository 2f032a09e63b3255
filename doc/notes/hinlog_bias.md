# hinlog_bias: simple diode reference

The first cut mirrored iref from a plain diode-connected unit. A unit copied from it, with its drain held at 0.19 V by the cascode as in the sink, carried 0.943 uA at tt instead of 1 uA.

The cause is the unit's output conductance. At L = 2 um the sg13_hv_nmos current still rises by about 7% per volt of drain voltage (0.945 uA at 0.2 V, 1.00 uA at 0.67 V on the same gate), and the diode sat at 0.67 V while the copies sit near 0.2 V.

We now take nb from a low-voltage cascode diode fed straight by iref. A rhigh resistor of about 180 kohm between iref and nb sets the cascode gate, so the reference unit sees the same drain voltage as the copies. The PMOS side uses the same arrangement. A copied NMOS unit now carries 0.984 to 1.001 uA and a PMOS unit 1.000 to 1.008 uA over tt, slow_cold and fast_hot.

The currents are schematic figures from a scratch testbench, not kept, that held a copied unit and its cascode on a bench source at each corner.

## Filter on iref and the operating point

With the cascoded level shifter of review M1 in the column, resp and frame at tt stopped with
"Timestep too small, trouble with node iref", on the schematic as well as on the extraction:
resp in line 5 just after cal rose, frame in line 30 about 26 ns after amp rose, and the model
bench's reduced column at the same amp edge. The old shifter ran the same decks through. iref
carries the gates of both cascodes of the bias block, so every edge that kicks nb or pc (the
mirror gates of the sink, the cal source and the OTA) reaches it through their overlap
capacitance, and it is held only by the bench current source and rref. We did not find which
part of the new shifter's edge tips the solver there, and single runs are a poor guide: one
change to any part of the column moves the failure to another edge or removes it.

On the schematic resp at tt, one run each:

| change | result |
|---|---|
| wire estimate back at 35 fF on col and calln | stops at the same point |
| old shifter | runs through |
| new shifter with the old output inverters | stops earlier, at a cal edge |
| 0.25 pF from each of nb, nc, pb and pc to its rail | stops |
| 0.25 pF cap_cmim from iref to gnd | runs through |
| 10/10 um NMOS capacitor from iref to gnd | stops |
| 0.25 pF cap_cmim from iref to nb | runs through |

The bypass from iref to nb was tried first, in a whole `signoff run`, and the column stopped on
iref again in resp at tt and in one of the 40 fpn samples. A capacitor to nb also couples nb's
own kicks into iref. The bias block now has 1 pF (cap_cmim, 20 x 33 um) from iref to gnd,
which stands for the line that brings the reference to a sensor's columns as well. With rref
and the diode its time constant is 0.27 us at tt, and iref settles to 1% of a small step in
1.24 us (extracted, see below). The reference and its copies are unchanged at DC.
It did not end the stops either: the next whole run stopped in frame at tt and in fpn sample 9,
and the column went back to the signed-off shifter (`doc/notes/level_shifter.md`). The filter
stays, because a reference line of that size is what a sensor gives the column.

The capacitor exposed a second hazard, in the operating point. ngspice starts with a plain
Newton run from every node at 0 V, where every device on nb is off. With a cap_cmim on iref,
that run ended with iref at -1.2e13 V and nb at -72 V, where the relative tolerance, taken on
so large a voltage, calls it converged, and the bias cell's bench at tt read 4 fA instead of
1 uA in both copies. It did so with the capacitor to gnd on the schematic and with the
capacitor to nb on the extraction, but not with the capacitor to nb on the schematic, so
whether the first run lands in the true point depends on the order of the matrix. The sink
cell's `.dc` sweep at slow_cold fell into the same false point, where ngspice's `noopiter`
option, which sends the operating point straight to gmin stepping, did not reach. Every deck
that feeds iref now gives `.nodeset v(iref)=0.9`, a starting guess near the true level (0.85 V
at tt), and the operating point and the first point of every sweep then find the true point
(0.988 uA at tt).

These runs are `signoff sim` runs of resp and of the bias cell's bench at tt and `signoff run
signoff/hinlog.toml`, on commits 00e2105 and fbfa47d with each change in a copy of the tree.

## Settling of the iref filter

The bench `bias_step` of `signoff/hinlog_bias.toml` steps the reference current from 1 uA to
1.01 uA in 1 ns and records iref and the current of a copied NMOS unit for 12 us. The time
constant is the time to 1 - 1/e of the step of iref, and each settling time runs to the last
moment outside 1% of that node's step.

| corner | iref step (mV) | time constant (us) | iref to 1% (us) | copied unit to 1% (us) |
|---|---|---|---|---|
| tt, extracted | 2.478 | 0.269 | 1.240 | 1.263 |
| tt, schematic | 2.478 | 0.264 | 1.216 | 1.236 |
| slow_cold, extracted | 3.043 | 0.356 | 1.641 | 1.664 |
| slow_cold, schematic | 3.043 | 0.350 | 1.613 | 1.634 |
| fast_hot, extracted | 1.937 | 0.196 | 0.909 | 0.931 |
| fast_hot, schematic | 1.937 | 0.192 | 0.888 | 0.908 |

At tt iref moves 2.48 mV for 10 nA, so rref and the diode present 0.25 Mohm, and the time
constant is that resistance on 1.06 to 1.08 pF, the capacitor and the cascode gates on iref.
Every settling time is close to 4.6 time constants, so the filter acts as a single pole. A copy
of the deck with the step reversed, not kept, gave the same figures within 0.4% at tt.

These are `signoff sim signoff/hinlog_bias.toml bias_step --corner CORNER`, with `--schematic`
for the schematic rows, on commit b301cfc. Review D6 gave 0.28 us
and 1.2 us, against the 0.2 us stated before. We find the same settling and a time constant
4% lower (extracted). No row reads the bench. A line lasts 31.25 us, far longer than any of
these figures.
