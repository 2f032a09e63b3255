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

## Operating point of the amplify loop in stab

In the amplify state inm has no DC path. A 1 Tohm resistor from inm to the OTA
output left the output at 1.53 V (slow_cold), because about 0.3 pA of leakage
into inm dropped 0.33 V across it. 1 Gohm holds inm within 0.1 mV of the auto-zero
operating point, and its pole near 1 kHz is far below the loop's crossover.

All figures here are schematic runs of the cds and stab benches with `signoff sim` at the corner named, before and after each change.
