# fpn: timestep too small with a relaxed tolerance

With a relative tolerance of 1e-3 and a 250 ns maximum step, 20 of the 40 fpn samples stopped
at about 20.8 us with "Timestep too small" on the reference current's node, late in the third
line. The same deck had run two samples cleanly with 1e-4 and a 100 ns maximum step, and gave the
same figures to 0.01 mV with either step.

We did not find why only these samples fail, so we went back to 1e-4 and 100 ns for fpn, and
8 samples then ran through at slow_cold. The whole-column benches keep 1e-3, where every corner
ran through.

The failing samples are from the `signoff run` of commit b22086c; the passing ones from `signoff sim ... fpn --corner slow_cold --samples 8`, all on the schematic.

With the trim network (257 capacitor units on inm) fpn takes about 1.5 times as long a sample,
so 1e-3 was tried again, now with the switching time points of `benches/timepoints.inc`: 3 of
the 40 samples at slow_cold stopped with "Timestep too small" on iref at 2.11 us, 110 ns after
the first select, and the other samples ran in about two thirds of the time. fpn stays at 1e-4
(`signoff sim signoff/hinlog.toml fpn --corner slow_cold` on a copy of commit 1834435 with
`.option reltol=1e-3` added to the deck, not committed; the stop was not traced further).
