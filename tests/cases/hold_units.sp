hold of inm over 257 cap_cmim units at fast_hot
* The test fills in the kit's model folder and the capacitor lines, one per unit.
.lib {pdk}/cornerCAP.lib cap_bcs
.lib {pdk}/cornerMOShv.lib mos_ff
.temp 70

* AMPLIFY STATE
* An ideal amplifier holds inm at vref with out 0.3 V above it, the held output of a
* 10 pA row. s3 joins f to out, and the S1 switch and its dummy leave their junctions
* and gates on inm, as in hinlog_sc.
vdd vdd 0 3.6
vref vref 0 1.2
vcol col 0 0.64
vplate plate 0 1.2
vheld held 0 1.5
eamp out held vref inm 1e4
rs3 out f 1k
xs1 out 0 inm 0 sg13_hv_nmos w=1u l=0.6u
xs1_dummy inm vdd inm 0 sg13_hv_nmos w=0.45u l=0.6u

* UNITS
{units}

.ic v(inm)=1.2
.control
tran 1n 26u 0 4n
meas tran start find v(out) at=1u
meas tran end find v(out) at=25u
let droop_mv = 1e3*(end - start)
echo "droop_mv = $&droop_mv"
.endc
.end
