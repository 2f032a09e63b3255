# Held output drifts with the trim units

## What was seen
With the trimmed network in hinlog_sc (257 cap_cmim units of 1.14 x 1.145 um on inm), the
held output fell steadily through the amplify state. resp at tt on the schematic read
`hold_droop` 3.707 mV (limit 1 mV), and cds at tt read `droop_mv` -4.12 mV (`signoff sim
signoff/hinlog.toml resp|cds --corner tt --schematic` on the circuits of commit 2902b46).
Extracted, in the CI run of 96bc8bd, it read 0.81 to 3.44 mV over the three corners. With the two
7 x 7 um units of the signed-off column both read a few microvolts.

## Cause
The kit's cap_cmim puts a 55 mohm resistor in series with every unit, on the top plate, so
every unit hangs on inm through a branch whose conductance (18 S) is about 1e7 times the
unit's companion conductance at a nanosecond step. The resistor's current is the difference
of two node voltages near 1.2 V, and the rounding of that difference does not cancel over
the 257 identical branches. ngspice then loses charge from inm at a steady rate, which the
amplifier turns into an output ramp of about 0.16 mV/us.

It is a property of the simulation, not of the circuit:
- In cds the nodes inm, col and the plates stayed within 1 uV while out fell 4.12 mV, so no
  charge left through any device.
- The same deck with the units as plain 2.14 fF capacitors read +0.001 mV; with the
  resistor kept but written as a plain element it still read 3.4 mV.
- In a bare deck of 257 resistor and capacitor branches held by an ideal amplifier (plain
  ngspice decks in /tmp, not kept), the
  drift did not change with reltol (1e-4 to 1e-6), abstol, vntol, gmin, pivrel, KLU, maxord
  or the step limit (0.25 to 32 ns). It changed sign and size with the resistor's value,
  and vanished with inm at 0 V or with the resistor on the driven plate.

## What stands in
The top plates stay on inm, because the bottom plate's parasitic belongs on the driven
nodes, and `hold_droop` stays open in `signoff/pending` with a reason that starts with
'tool:'. `tests/test_hold_units.py` holds inm over the 257 units at fast_hot with S1 and
its dummy, and checks that the kit's units drift past the 1 mV limit (-2.2 mV) while the
same units as the kit's capacitor law alone, or turned over, hold within it (0.001 mV, the
switches' leakage). The offset that the drift adds by cycle 15 is about 0.8 mV and is the
same in every row, so slope, linearity and span are not moved by it.
