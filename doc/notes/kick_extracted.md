# Select kick on the extracted pixel pair

With hinlog_pix2 extracted, the kick bench at tt gives a kick of 1.31 mV on pd and column drifts
of 0.09 mV (0.5 nA) and 0.23 mV (300 pA). The schematic of the same design gives 2.17, 0.53 and
0.41 mV. The wiring that the extraction adds to pd (about 3.5 fF on 55 fF) accounts for only a
few percent of that.

The rest comes from the kit's MOS model. The schematic devices run with `pre_layout=1`, which
widens the gate overlap (lov) and adds a fringe capacitance (cfrw) to stand for the layout that
is not drawn yet. The extracted netlist sets `pre_layout=0` and brings the drawn wiring instead.
The kick is charge through the follower's gate-to-source capacitance, so the smaller overlap
lowers it. We keep both figures. The rows are judged on the extracted pair, and the schematic
figure is the pessimistic one.

The extracted figures come from `signoff sim signoff/hinlog.toml kick --corner tt`, the
schematic ones from the same command with `--schematic`, both on the tree that added the
real column loads to the kick bench.
