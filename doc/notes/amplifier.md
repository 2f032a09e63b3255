# Amplifier: OTA and switched-capacitor network

## Slew current of the folded cascode

The first cut had a 6 uA tail and 4 uA folding sinks, for more input gm. In the cds
testbench the output fell at only 2.2 V/us (tt) after az rose. When the tail is
larger than a sink, the input device on the starved side saturates its own fold
node, and the rest of the tail flows through the other input device. The slew
current is then 2 x 4 - 6 = 2 uA instead of 4 uA, which is too little at
slow_cold. We cut the tail to five units, which gives 3 uA of slew current in
both directions (2.47 V/us at slow_cold) and still leaves 6.0 MHz of unity-gain
bandwidth. The NMOS cascodes were widened to four units, so that the sinks stay
saturated while a cascode carries the whole 4 uA.

## Charge injection of S1

With the half-size dummy of S1 gated by azb, the held output was 18 mV above
vref + (Vsig - Vcal) at tt, against 27 mV with no dummy at all. The level
shifter raises outb before out falls, so the dummy turns on while S1 still
conducts and takes its charge from the loop instead of from inm. The dummy is
now gated by amp, which rises one clock after az falls, when inm is isolated.
The error is -6.1 mV (tt), -2.9 mV (slow_cold) and -10.1 mV (fast_hot), the same
for a 60 mV and a 260 mV calibration step, so it is an offset and not a gain
error.

## S1 dummy on the drawn cell

With hinlog_sc drawn and extracted, the held output came out 8.9 mV (slow_cold), 11.3 mV (tt)
and 14.9 mV (fast_hot) low, against 1.2 to 6.6 mV on the schematic, and 13.2 mV low at the
crossing fs, 3.6 V, 70 C. The wiring couples only 0.07 fF from amp and 0.03 fF from az onto
inm, worth about 2 mV. The rest comes from the kit's model. Schematic devices carry
`pre_layout=1`, whose wider gate overlap let amp's rise couple charge into inm through the
dummy, and that had hidden how little of S1's channel reaches inm. S1 opens with the OTA's
output on its other side, so it sends less than half of its charge to inm, and the half-size
dummy over-compensated.

We cut the dummy to 0.35 um. The held-output error on the extracted cell was then -2.9 to -3.1 mV
at the three corners and -2.5 to -3.9 mV at five crossings, and -2.2 to +0.1 mV at the corners
once az was driven by a single inverter, from `signoff sim` of the cds bench.

That width centred the extracted figure alone, and left the schematic 12.3 mV high at fast_hot.
Neither netlist is silicon. The extraction drops part of every gate edge's overlap and fringe
capacitance, and the schematic keeps the model's full estimate with none of the wiring that
loads inm (`doc/notes/kick_extracted.md`). We now size the dummy so that the schematic's worst
corner and the extraction's worst corner lie about as far from zero, which puts silicon's offset
between them and within about 6 mV at the three corners. The sweep below gives `cds_error` in mV,
with the width edited in `ip/hinlog_sc.sp` and `layout/hinlog_core.py` together.

| dummy (um) | schematic slow_cold | tt | fast_hot | extracted slow_cold | tt | fast_hot |
|---|---|---|---|---|---|---|
| 0.35 | 7.58 | 9.90 | 12.29 | -2.27 | -1.32 | -0.28 |
| 0.40 | 5.12 | 6.39 | 7.48 | -4.17 | -4.13 | -4.23 |
| 0.41 | 4.62 | 5.69 | 6.47 | -4.56 | -4.69 | -5.02 |
| 0.42 | 4.13 | 4.98 | 5.50 | -4.94 | -5.25 | -5.81 |
| 0.45 | 2.65 | 2.88 | 2.59 | -6.09 | -6.93 | -8.18 |

We chose 0.42 um (5.50 mV against -5.81 mV). Each 0.01 um lowers the held output by 0.5 to 1.0
mV on the schematic and 0.4 to 0.8 mV on the extraction, so the two netlists stay 9 to 13 mV
apart at each corner and the width mostly moves their centre. The drawn cell passes DRC, LVS and
`sc_gain` at that width (`signoff run signoff/hinlog_sc.toml` on commit 2193cec, SIGNOFF PASS,
gain 0.9979 to 0.9982 extracted). At 0.42 um the other short benches gave these figures (limits
in the README):

| figure | netlist | slow_cold | tt | fast_hot |
|---|---|---|---|---|
| kick_pd (mV) | schematic | 2.007 | 2.174 | 2.425 |
| kick_pd (mV) | extracted | 1.201 | 1.313 | 1.485 |
| kick_drift_500p (mV) | schematic | 0.510 | 0.531 | 0.553 |
| kick_drift_500p (mV) | extracted | 0.083 | 0.091 | 0.110 |
| kick_drift_300p (mV) | schematic | 0.401 | 0.405 | 0.409 |
| kick_drift_300p (mV) | extracted | 0.229 | 0.233 | 0.238 |
| openloop_corners (mV) | schematic | 59.2 | 64.1 | 68.2 |
| openloop_corners (mV) | extracted | 40.4 | 46.2 | 51.5 |
| settle_col_select (ns) | schematic | 93.6 | 93.1 | 94.6 |
| settle_col_select (ns) | extracted | 93.7 | 94.0 | 96.3 |
| settle_col_cal (ns) | schematic | 201.6 | 226.6 | 261.7 |
| settle_col_cal (ns) | extracted | 275.6 | 302.4 | 342.3 |
| settle_out_select (ns) | schematic | 82.5 | 112.2 | 123.2 |
| settle_out_select (ns) | extracted | 112.7 | 120.8 | 128.7 |
| settle_out_cal (ns) | schematic | 348.0 | 364.3 | 393.2 |
| settle_out_cal (ns) | extracted | 408.7 | 426.1 | 458.6 |

Every row is met. The sweep ran `signoff sim signoff/hinlog.toml cds --corner X`, with
`--schematic` and without it after `make layout`, on commit 1b55c66 with the width edited. The
figures at 0.42 um come from `signoff run signoff/hinlog_schematic.toml` (schematic) and
`signoff sim signoff/hinlog.toml BENCH --corner X` after `make layout` (extracted), both on
commit 2193cec. The sweep's 0.42 um row equals them.

The OTA's line swap (`doc/notes/closed_loop_gain.md`) took 2.1 fF off Cf in the extraction, so
the held output no longer loses 2.7% of the 260 mV calibration step, and the extracted figure
rose by about 6 mV (0.13 to 0.50 mV at 0.42 um). The schematic does not see that wire. With the
cascoded level shifter in the column we swept again:

| dummy (um) | schematic slow_cold | tt | fast_hot | extracted slow_cold | tt | fast_hot |
|---|---|---|---|---|---|---|
| 0.44 | 2.68 | 3.06 | 3.13 | -0.65 | -0.67 | -1.12 |
| 0.45 | 2.19 | 2.36 | 2.16 | -1.04 | -1.24 | -1.93 |
| 0.46 | 1.69 | 1.66 | 1.21 | -1.43 | -1.81 | -2.74 |

The dummy is now 0.45 um (2.36 mV against -1.93 mV), so silicon's offset lies within about
2.5 mV of zero at the three corners. These runs are `signoff sim signoff/hinlog.toml cds --corner
X`, with `--schematic` and without it, on copies of commit 6f21a9b with the width edited in both
files. `signoff run signoff/hinlog_sc.toml` passes at 0.45 um (commit 281711d).

## Operating point of the amplify loop in stab

In the amplify state inm has no DC path. A 1 Tohm resistor from inm to the OTA
output left the output at 1.53 V (slow_cold), because about 0.3 pA of leakage
into inm dropped 0.33 V across it. 1 Gohm holds inm within 0.1 mV of the auto-zero
operating point, and its pole near 1 kHz is far below the loop's crossover.

All figures here are schematic runs of the cds and stab benches with `signoff sim` at the corner named, before and after each change.
