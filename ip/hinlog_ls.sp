.subckt hinlog_ls vddl vdd gnd in out outb

* INPUT INVERTER AT VDDL
xmp_in inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1   $ 2:1 over the nmos for a balanced edge
xmn_in inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* PULL-DOWNS
* The cascodes hold their drains under vddl - Vth, so thin oxide will do. It carries
* far less gate charge than the former 11/0.6 um hv pull-downs, and that charge is
* what a falling input pushed into the latch.
xmn_set mid_set in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1   $ at 0.5 um the flip takes 190 ns at vddl 0.9 V, sf, 3.6 V
xmn_reset mid_reset inb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* CASCODES
* Gates on vddl, so each holds vdd - vddl from gate to drain and L stays at 0.6 um.
* The input edge now lands on their sources, not on the latch. Turning on, each
* draws part of its channel charge from its latch node and lifts it above vdd for
* a moment, which bounds the width from above. The fight with the loads at vddl
* 1.08 V, sf, 3.6 V, 0 C bounds it from below.
xmc_set nset vddl mid_set gnd sg13_hv_nmos w=8u l=0.6u ng=2   $ one shared drain strip on nset
xmc_reset nreset vddl mid_reset gnd sg13_hv_nmos w=8u l=0.6u ng=2

* CROSS-COUPLED LOADS
* Their gates see the whole vdd. The gate-to-drain charge of each couples the
* other latch node's 3.6 V swing into this one while it floats, so the area is kept small.
xmp_set nset nreset vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1   $ weak and long, so the pull-down wins at vdd 3.6 V
xmp_reset nreset nset vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1

* OUTPUT INVERTERS
* nset is the complement of in, so out is taken from it and outb from nreset. Their
* gates are most of the latch nodes' capacitance and divide down the kicks above.
xmp_out out nset vdd vdd sg13_hv_pmos w=6u l=0.6u ng=2   $ 50 fF of row gates and wire
xmn_out out nset gnd gnd sg13_hv_nmos w=3u l=0.6u ng=2
xmp_outb outb nreset vdd vdd sg13_hv_pmos w=6u l=0.6u ng=2
xmn_outb outb nreset gnd gnd sg13_hv_nmos w=3u l=0.6u ng=2
.ends
