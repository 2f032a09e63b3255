# Select kick on the extracted pixel pair

With hinlog_pix2 extracted, the kick bench at tt gives a kick of 1.31 mV on pd and column drifts
of 0.09 mV (0.5 nA) and 0.23 mV (300 pA). The schematic of the same design gives 2.17, 0.53 and
0.41 mV. The wiring that the extraction adds to pd (about 3.5 fF on 55 fF) accounts for only a
few percent of that.

The rest comes from the kit's MOS model. The schematic devices run with `pre_layout=1`, which
widens the gate overlap (lov) and adds a fringe capacitance (cfrw) to stand for the layout that
is not drawn yet. The extracted netlist sets `pre_layout=0` and brings the drawn wiring instead.
The kick is charge through the follower's gate-to-source capacitance, so the smaller overlap
lowers it. We keep both figures, and CI judges the kick rows on both.

The extracted figures come from `signoff sim signoff/hinlog.toml kick --corner tt`, the
schematic ones from the same command with `--schematic`, both on the tree that added the
real column loads to the kick bench. On commit 2193cec, `signoff run
signoff/hinlog_schematic.toml` and `signoff sim signoff/hinlog.toml kick --corner tt` gave the
same figures.

## Which figures bracket silicon

The extracted figures bound the charge-sensitive rows from below and the schematic figures bound
them from above, and silicon lies between. An extracted MOS runs with `pre_layout=0`, which
takes 10 nm off the model's gate overlap and drops its fringe term. The kit's Magic rules leave
device capacitance to the model and restore only the Metal1-to-poly side coupling, so part of
the charge that a real gate edge carries is in neither the device model nor the wiring. The schematic keeps the model's whole
estimate, which the kit sets for layout not yet drawn, and has none of the drawn wiring that
loads pd, col and inm and dilutes the charge that a switch edge puts on them. This holds for the
select kick and the column drifts, the held-output offset (`cds_error`), the open-loop excursion
across the break before make and the shifter's two stress rows. The bracket rests on the kit's
model and has not been compared with a measured part.

`signoff/hinlog.toml` judges these rows on the extraction and `signoff/hinlog_schematic.toml` on
the schematics, from the same rows in `benches/charge_rows.toml`, so a row is met in CI only
when it holds on both. S1's dummy is sized between the two figures (`doc/notes/amplifier.md`).
