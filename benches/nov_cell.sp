hinlog nov_cell: break before make of the drawn stage at the end of auto-zero
.param t5=1u
.param t0=3u
.param edge=2n

* SUPPLIES
vdd vdd 0 {vdd}

* CONTROLS
* Stand-ins for the two shifter outputs: full-swing edges of 2 ns through 1 kohm,
* about the on-resistance of the shifter's output inverter. az_in falls and
* amp_in rises on the edge of cycle 5, and both return at the next cycle 0.
vaz az_src 0 pwl(0 {vdd} {t5} {vdd} {t5+edge} 0 {t0} 0 {t0+edge} {vdd})
vamp amp_src 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t0} {vdd} {t0+edge} 0)
raz az_src az_in 1k
ramp amp_src amp_in 1k

* DEVICE AND LOAD
* The switch gates of hinlog_sc: S1 and S2 on az, S3 and the S1 dummy on amp.
xdut vdd 0 az_in amp_in az amp hinlog_nov
xs1 s1d az s1s 0 sg13_hv_nmos w=1u l=0.6u
xs2 s2d az s2s 0 sg13_hv_nmos w=1u l=0.6u
xs3 s3d amp s3s 0 sg13_hv_nmos w=1u l=0.6u
xs4 s4d amp s4d 0 sg13_hv_nmos w=0.35u l=0.6u
vs1 s1d 0 1.2
vs2 s2d 0 1.2
vs3 s3d 0 1.2
vs4 s4d 0 1.2
rs1 s1s 0 1meg
rs2 s2s 0 1meg
rs3 s3s 0 1meg

.control
save v(az) v(amp) v(vdd)
tran 0.1n 4u 0 1n
let half = v(vdd)[0]/2
meas tran az_fall when v(az)=$&half fall=1
meas tran amp_rise when v(amp)=$&half rise=1
meas tran amp_fall when v(amp)=$&half fall=1
meas tran az_rise when v(az)=$&half rise=1
let gap_amp_ns = 1e9*(amp_rise - az_fall)
let gap_az_ns = 1e9*(az_rise - amp_fall)
echo "gap_amp_ns = $&gap_amp_ns"
echo "gap_az_ns = $&gap_az_ns"
.endc
.end
