.subckt hinlog_sc col inm out vref az amp gnd

* CAPACITORS
xcin inm col cap_cmim w=7u l=7u   $ one unit, top plate on inm
xcf inm f cap_cmim w=7u l=7u   $ matched to cin for a gain of one
* The layout rings cin and cf with ten dummy units, both plates on gnd, which
* LVS drops as shorted devices.

* AUTO-ZERO SWITCHES
xs1 out az inm gnd sg13_hv_nmos w=1u l=0.6u   $ gate sees vdd, so l of 0.6 um
xs2 f az vref gnd sg13_hv_nmos w=1u l=0.6u

* AMPLIFY SWITCH
xs3 f amp out gnd sg13_hv_nmos w=1u l=0.6u

* DUMMY FOR S1
* The dummy is gated by amp, not azb. The level shifter raises azb before az
* falls, so a dummy on azb takes most of its charge from the closed loop and
* cancels only part of the injection. Amp rises after the non-overlap gap, when
* inm is isolated. S1 opens with out on its other side, so less than half of its
* channel goes to inm, and a half-size dummy over-compensates.
* The width is set between the two netlists that bound silicon. The schematic
* keeps the kit model's full gate overlap and fringe (pre_layout=1) and reads
* the held output high, the extraction drops them and reads it low. At 0.45 um
* the worst of each at the three corners is about as far from zero (2.4 mV
* schematic at tt, -1.9 mV extracted at fast_hot).
xs1_dummy inm amp inm gnd sg13_hv_nmos w=0.45u l=0.6u   $ centred between schematic and extraction
* Node f needs no dummy, because the result is the charge held on inm and f is
* driven again by out before it is read.
.ends
