.subckt hinlog_ls vddl vdd gnd in out outb

* INPUT INVERTER AT VDDL
xmp_in inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1   $ 2:1 over the nmos for a balanced edge
xmn_in inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* PULL-DOWNS
* The gate sees vddl only, but the one that is off holds the whole vdd from gate to
* drain, so both use L of 0.6 um. They are wide because at ss, 0 C they run with
* barely 0.3 V of overdrive and must still beat the cross-coupled pmos.
xmn_set nset in gnd gnd sg13_hv_nmos w=11u l=0.6u ng=2   $ 8/0.45 scaled to the same W/L
xmn_reset nreset inb gnd gnd sg13_hv_nmos w=11u l=0.6u ng=2

* CROSS-COUPLED LOADS
xmp_set nset nreset vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1   $ weak and long, so the pull-down wins at vdd 3.6 V
xmp_reset nreset nset vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1

* OUTPUT INVERTERS
* nset is the complement of in, so out is taken from it and outb from nreset.
xmp_out out nset vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1   $ about 50 fF of row gates and wire
xmn_out out nset gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1
xmp_outb outb nreset vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1
xmn_outb outb nreset gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1
.ends
