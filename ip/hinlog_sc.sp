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
* channel goes to inm, and on the drawn cell a half-size dummy left the held
* output 9 to 15 mV low. At 0.35 um it is within about 4 mV.
xs1_dummy inm amp inm gnd sg13_hv_nmos w=0.35u l=0.6u   $ about a third of s1
* Node f needs no dummy, because the result is the charge held on inm and f is
* driven again by out before it is read.
.ends
