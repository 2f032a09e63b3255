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

These figures come from schematic runs of the nov and cds benches with `signoff sim`, at the
three corners of `signoff/hinlog.toml` and at the crossing of `crossings/hinlog_crossings.toml`.
