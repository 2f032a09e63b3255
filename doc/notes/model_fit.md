# Model bench: the pixel law under a faulty calibration source

The first model bench fitted the pixel's law to the selected pixel's DC sweep and to the
calibrated pixel's sweep together, taking the calibration current of every calibrated point as
the median over the sweep. With the keeper's transmission gate swapped (the fault
`keeper_phase`), the keeper takes most of the 100 nA while a pixel is calibrated, and the
pixel's share falls from 6.5 nA in the dark to below zero at 100 nA of light. The median then
put the calibrated points at the wrong currents, the law's square-root term came out negative,
and the bench stopped with an error instead of printing figures, so the fault would have counted
as a crash and not as a catch.

The law is now fitted to the selected pixel's own sweep alone, from 3 pA to 126 nA, which already
covers the calibration level. The calibrated sweep serves the follower's fit and the calibration
current. With the fault planted the bench runs through and prints a calibration current of 5.5
to 7.8 nA, which `model_ical` fails at every corner. The clean design's slope error moved from
0.21% to 0.17% at tt with the change.

Runs: `signoff sim signoff/hinlog.toml model --corner tt` on the clean tree and on a copy with
`tests/faults/keeper_phase.patch` applied, and the faults of the CI run of commit ae6fe4c.
