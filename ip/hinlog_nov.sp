.subckt hinlog_nov vdd gnd az_in amp_in az amp

* SWITCH LINES
* az is high only while amp_in has been low for a delay, and amp only while az_in
* has, so each switch line opens as soon as the other input rises and closes a
* delay after it falls. The delays are taken from the inputs, not from the
* other line, so the stage has no loop and one operating point.
xaz_pa az_n1 amp_in vdd vdd sg13_hv_pmos w=2u l=0.6u   $ gates see vdd, so l of 0.6 um
xaz_pb az amp_late az_n1 vdd sg13_hv_pmos w=2u l=0.6u
xaz_na az amp_in gnd gnd sg13_hv_nmos w=0.5u l=0.6u
xaz_nb az amp_late gnd gnd sg13_hv_nmos w=0.5u l=0.6u
xamp_pa amp_n1 az_in vdd vdd sg13_hv_pmos w=2u l=0.6u
xamp_pb amp az_late amp_n1 vdd sg13_hv_pmos w=2u l=0.6u
xamp_na amp az_in gnd gnd sg13_hv_nmos w=0.5u l=0.6u
xamp_nb amp az_late gnd gnd sg13_hv_nmos w=0.5u l=0.6u

* DELAYS
* A falling input lets its ramp node charge through a long PMOS that is always
* on, and the next stage flips near vdd/2. A rising input resets the ramp at
* once. The ramp takes no current from the bias lines, because a pb-fed ramp
* kicked pb when its switch opened and stalled the solver on the bias block.
xaz_src az_top gnd vdd vdd sg13_hv_pmos w=0.3u l=20u   $ about 0.5 Mohm, gap near 30 ns with the capacitor
xaz_sw az_ramp az_in az_top vdd sg13_hv_pmos w=1u l=0.6u
xaz_reset az_ramp az_in gnd gnd sg13_hv_nmos w=1u l=0.6u
xaz_cap az_ramp gnd cap_cmim w=4.5u l=4.5u   $ about 31 fF
xaz_ip az_late az_ramp vdd vdd sg13_hv_pmos w=1u l=0.6u
xaz_in az_late az_ramp gnd gnd sg13_hv_nmos w=0.5u l=0.6u

xamp_src amp_top gnd vdd vdd sg13_hv_pmos w=0.3u l=20u
xamp_sw amp_ramp amp_in amp_top vdd sg13_hv_pmos w=1u l=0.6u
xamp_reset amp_ramp amp_in gnd gnd sg13_hv_nmos w=1u l=0.6u
xamp_cap amp_ramp gnd cap_cmim w=4.5u l=4.5u
xamp_ip amp_late amp_ramp vdd vdd sg13_hv_pmos w=1u l=0.6u
xamp_in amp_late amp_ramp gnd gnd sg13_hv_nmos w=0.5u l=0.6u
.ends
