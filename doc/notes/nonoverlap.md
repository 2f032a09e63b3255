# hinlog_nov: operating point of the non-overlap stage

The first non-overlap stage was the usual pair of cross-coupled NOR gates: az was the NOR of
amp's input and a delayed copy of the amp switch line, and amp likewise. Its gap was 33 to 34 ns
at tt, slow_cold and fast_hot, and the cds, settle and fpn benches ran through at those corners.

At the crossing ss, 3.0 V, 0 C with the passives at bcs, the cds bench on the schematic then
failed its operating point ("Transient op failed, timestep too small", trouble with node vref)
after gmin and source stepping had both failed. The same bench converged with the old 0.45 um
level-shifter pull-downs, or without the stage, or with the extracted hinlog_sc, whose only DC
difference is junction leakage. So the point was numerically marginal rather than wrong.

The cause is the loop. Through the two delays the NOR gates form a latch, and with the level
shifter's own latch ahead of it Newton had two bistable loops to resolve from a poor start.

We now take each delay from the stage's input instead of from the other switch line. az is the
NOR of amp_in and amp_in delayed, and amp the NOR of az_in and az_in delayed. A switch line
still opens as soon as the other input rises and closes one delay after it falls, so the gap is
the delay less the skew between the two shifters (about 1 ns). The stage has no loop and one
operating point, and the cds bench converges at that crossing. The gap is 34 to 35 ns at the
three corners.

A 40-sample fpn run at slow_cold that began with the cross-coupled stage also lost samples 4, 7,
35 and 37 to "Timestep too small" on iref, 31 ns into line 1, inside the stage's gap at cycle 0.
The stage was changed while that run went on, so the later samples may have had either form.
With the feed-forward stage and the three drawn cells extracted, all 40 samples ran through.

## Ramp current

The ramps first charged from a pb copy of about 1 uA, so the gap followed the bias current and
the MIM capacitor (34 to 35 ns at the three corners). With the core extracted and at the
crossings, the whole column then stopped with "Timestep too small" on iref inside the gap: resp
at fast_hot and at sf, 3.6 V, 0 C 40 ns after cycle 0, and fpn sample 35 on the schematic 30 ns
after cycle 5. fpn has no co-simulation, so the sequencer was not the cause. When a ramp starts,
its switch pulls the node under the pb-gated source from vdd toward 0 V, and that edge reaches
pb through the gate-drain capacitance and through the bias block to iref, where the bias
resistors' model already runs near its voltage limit.

The ramps now charge through a long PMOS (0.3/20 um) whose gate is on gnd, onto 4.5 x 4.5 um
MIM capacitors, and the stage has no bias port. The gap now follows the process more, 26.6 ns
(fast_hot) to 38.1 ns (slow_cold), and no bias line moves with it.

## Break before make at cycle 5 only

The whole column still stopped on iref at the moment a loop closed: resp at sf, 3.0 V, 0 C 35 ns
after cycle 5, and resp at slow_cold on the schematic 39 ns after cycle 0. At cycle 0 the stage
held az open for the whole delay after amp had opened, so the loop stayed open while the column
stepped to the new row. inm took up to half of that step through Cin, the OTA slewed open loop,
and S1 then shorted out to inm in one hard step.

The line schedule asks for break before make only at the end of auto-zero. At cycle 0 either
order is safe, because an overlap of S2 and S3 only ties out to vref while Cf is reset. az now
follows the inverse of amp_in and switches at once on both edges, and only amp waits for the
delayed copy of az_in. The gap at cycle 5 is 26.7 to 38.3 ns at the three corners, and at
cycle 0 az closes 1.0 to 1.3 ns after amp opens. The stage is also half as large.

These figures come from schematic runs of the nov and cds benches with `signoff sim`, at the
three corners of `signoff/hinlog.toml` and at the crossing of `crossings/hinlog_crossings.toml`.

## Gap over the rated range

The three sign-off corners do not hold the ends of the gap. The long PMOS is fastest at ff,
3.6 V and 0 C and slowest at ss, 3.0 V and 70 C, and the passives move the MIM capacitor with
it. On the schematic stage the nov bench gives 21.1 ns at ff, 3.6 V, 0 C with the passives at
bcs and 49.1 ns at ss, 3.0 V, 70 C with the passives at wcs, against 27.2 to 38.5 ns at the
three corners. The drawn stage's own bench (`benches/nov_cell.sp`, extraction) gives 23.1 and
47.8 ns there, and the column's nov bench with the drawn stage gives 19.9 and 47.5 ns
(`doc/crossings.md`, commit 29e5f10). Both ends stay inside the 10 to 100 ns of `nov_gap`, so the
delay is kept, and the two ends are now crossings of `make crossings`.

The schematic and cell figures come from `signoff sim` runs of the nov bench and of the cell's
bench at those corners, on commit 00e2105.
