# Solver stops at switch edges (review D1)

## What was seen

The whole-column transients stopped with "Timestep too small, trouble with node iref" at
switch edges. resp stopped at ss 3.0 V 0 C bcs at 6.60 us (cycle 7 of row 0) and at fs 3.0 V
0 C in row 3 on the signed-off column (`doc/crossings.md` of commit 123560b), frame at tt
stopped at a relative tolerance of 1e-3 in row 2, and every level shifter that drove the switch
lines harder than the signed-off one stopped resp, frame, fpn or the model bench in most
mismatch samples (`doc/notes/level_shifter.md`, attempts 1 to 7).

## Cause

The stops were traced on the stopped decks in the simulator itself.

- Sequencer-driven benches. A dac_bridge sets a time point where its 1 ns edge starts and
  none where it ends. After a quiet stretch the next step is bounded only by a tenth of the step
  before (up to 25 ns with a maximum step of 250 ns), so the solver took the bridge edge, the kit
  buffer and the shifter flipping in one step of about 19 ns. Newton diverged there, with node
  values up to 1e5 V. ngspice starts the shorter retry from the diverged values, the PSP models
  return NaN there, and every retry fails down to the minimum step. iref is only the first
  unconverged node in the list, and the bias block is not involved.
- PWL-driven benches (fpn and the model bench). fpn sample 9 at slow_cold failed a step of
  6.4 ns that took the break-before-make stage's own edge, amp closing 20 to 48 ns after az
  opens. No source marks that edge. Newton reached NaN on its fourth iteration, and every retry
  started there.

Tolerances, integration methods, matrix solvers and the iref filter only moved the stops
(attempt 6 of the shifter note), because none of them bounds the step at the edge.

## Fix

`benches/timepoints.inc` holds one subcircuit, `hinlog_timepoints`, whose PWL source drives
nothing. Over every line it puts a pair of points 1 ns apart (the bridge's edge) on the switching
events of cycles 0, 5 and 7, and points every 4 ns from 10 to 102 ns after the cycle-5 event,
which covers the range of `nov_gap`. Each edge then starts from a step of 0.1 ns. The sequencer's
bench model places it 10 ns after each clock edge (the d_cosim delay) from cycle 0 of line 0,
and the reduced column, the model bench's reduced column and its amplifier deck from their own
line starts. The cycles come from `rtl/hinlog_seq.sv`, and `tests/test_schedule.py` fails when
the sequencer's schedule, the d_cosim delay or the line lengths and the time points part.

With the time points frame runs at a relative tolerance of 1e-3 again, like resp and power.

## The trim code at the first clock edge

With the trim network in the column, frame and power on the schematic at tt stopped with
"Timestep too small" on iref at 254.14 ns (`signoff sim signoff/hinlog.toml frame power
--corner tt --schematic` on commit 96bc8bd). That instant is the first clock edge plus the
d_cosim delay, where the sequencer first drives its outputs. Its registers take rst_n only at
that edge, so until then trim_code read 0, and at the edge it stepped to the reset code 50:
three trim lines flipped at once and 50 units' plates swung from vref to col through their
shifters, on an edge that no time point marks. The extracted runs in CI took the same step and
ran through.

The bench's drive now holds each trim line at its bit of the reset code while rst_n is low, as
it already does for az (`benches/sequencer.inc`), so no line moves at that edge, and
`tests/test_trim_table.py` fails if the held pattern and TRIM_ZERO part. A code now changes
only at the start of a frame, on the marked cycle-0 event.

## Formerly open: frame on the schematic

With the drive's trim hold (commit f09477f) frame on the schematic at tt ran through the whole
frame, this event included (0.772 mV). What follows is the earlier trace, kept for the record.


With every cell from its schematic (`signoff sim signoff/hinlog.toml frame --corner tt
--schematic` on the circuits of commit f20e3a1), frame stopped with "Timestep too small" at
565.684 us, trouble with node vbuf#branch. Every other bench ran through on the schematic, and
frame ran through on the extraction in CI. A rerun of the same deck from 565.60 us with every
node saved stopped at the same instant. Its last accepted point is exactly 565.683828 us, the
switching event of cycle 0 of row 18 (sel17 falls, sel18 and az rise, amp falls), where the
bridges had not yet moved, and every following step failed down to 3.1e-19 s. A failure at such
steps is not a step that took too much of an edge, as above, but a state at the event that
Newton cannot leave.

Two copies of the deck, one change each, ran past the event to 565.70 us: one without the
time-point source, and one with an extra point 0.1 ns after each cycle-0 event. So this stop
depends on how the points fall on the event, and neither copy was run over the whole frame.
The time points were left as they are, because they are the set that ran through in CI, at
every crossing and over the 40 fpn samples. These runs are plain ngspice runs of the deck that
`signoff sim` wrote, in `/tmp`, not kept.
