.subckt hinlog_nov vdd gnd az_in amp_in az amp

* AUTO-ZERO LINE
* az follows the inverse of amp_in, so at cycle 0 it closes as amp opens, in
* either order, as the line schedule allows there, and at cycle 5 it opens as
* soon as amp_in rises.
xaz_p az amp_in vdd vdd sg13_hv_pmos w=1u l=0.6u   $ gates see vdd, so l of 0.6 um
xaz_n az amp_in gnd gnd sg13_hv_nmos w=0.5u l=0.6u

* AMPLIFY LINE
* amp is high only while az_in has been low for a delay, so it opens as soon as
* az_in rises and closes a delay after az_in falls, when S1 and S2 are open.
xamp_pa amp_n1 az_in vdd vdd sg13_hv_pmos w=2u l=0.6u
xamp_pb amp az_late amp_n1 vdd sg13_hv_pmos w=2u l=0.6u
xamp_na amp az_in gnd gnd sg13_hv_nmos w=0.5u l=0.6u
xamp_nb amp az_late gnd gnd sg13_hv_nmos w=0.5u l=0.6u

* DELAY
* A falling az_in lets the ramp node charge through a long PMOS that is always
* on, and the next stage flips near vdd/2. A rising az_in resets the ramp at
* once. The ramp takes no current from the bias lines.
xsrc top gnd vdd vdd sg13_hv_pmos w=0.3u l=20u   $ about 0.5 Mohm, gap near 30 ns with the capacitor
xsw ramp az_in top vdd sg13_hv_pmos w=1u l=0.6u
xreset ramp az_in gnd gnd sg13_hv_nmos w=1u l=0.6u
xcap ramp gnd cap_cmim w=4.5u l=4.5u   $ about 31 fF
xlate_p az_late ramp vdd vdd sg13_hv_pmos w=1u l=0.6u
xlate_n az_late ramp gnd gnd sg13_hv_nmos w=0.5u l=0.6u
.ends
