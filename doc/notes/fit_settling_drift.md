# Model fit: the amplifier's time constant under the hold drift

The model bench takes the amplifier's closed-loop time constant from a 20 mV step on col
in `model/cds_step.sp`. It read the output 100 ns and 200 ns after the step and took the
output 10 clock cycles (4.88 us) later as the settled level. With the 257 trim units on inm
the held output drifts at about -0.18 mV/us through the amplify state (the simulator
artefact of `doc/notes/hold_drift.md`), so the late reading sits 0.77 mV below the level
that the step settles to. The error at 200 ns then came out with the wrong sign, and the fit
stopped with "small-step settling not exponential: 0.0041, -2.19e-05" before it printed any
figure. The model bench and the record bench both stopped this way at tt on the schematic.

The bench now reads the output at 5 and at 10 cycles after the step as well, and takes the
straight line through those two readings as the settled output. The drift then drops out of
both early errors. The time constant read 54.7 ns at tt on the schematic and 76.6 ns with the
drawn cells extracted, against 49.3 ns extracted with the two 7 x 7 um units before the trim
network. `tests/test_model_fit.py` checks the fit on an exponential of 55 ns riding on a
-0.18 mV/us ramp.

Runs:
- `signoff sim records/hinlog_records.toml record --corner tt_27c --schematic` on 2902b46,
  every cell schematic: stopped as above.
- `signoff sim signoff/hinlog.toml model --corner tt --schematic` on bf8eb63, every cell
  schematic: tau_amp_ns 54.694, slope_err_pct 0.0263.
- `make records` on 23fef93, the drawn cells extracted (record bench at tt_27c): tau_amp_ns 76.593.
