hinlog_nov: break before make of the amplify switch line after auto-zero
.param tclk=488.28125n
.param t5=2u
.param t0={t5+10*tclk}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_nov vdd_nov 0 {vdd}   $ own supply, for the cell's current
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* CONTROLS
* az falls and amp rises on the edge of cycle 5; a line later az rises and amp falls.
vaz a_az 0 pwl(0 {vddl} {t5} {vddl} {t5+1n} 0 {t0} 0 {t0+1n} {vddl})
vamp a_amp 0 pwl(0 0 {t5} 0 {t5+1n} {vddl} {t0} {vddl} {t0+1n} 0)
xbaz i_az a_az vbuf 0 sg13g2_buf_1
xbamp i_amp a_amp vbuf 0 sg13g2_buf_1
xlaz vddl vdd 0 i_az az_in azb_unused hinlog_ls
xlamp vddl vdd 0 i_amp amp_in ampb_unused hinlog_ls

* DEVICE AND LOAD
* The switch gates of hinlog_sc: S1 and S2 on az, S3 and the S1 dummy on amp.
xnov vdd_nov 0 az_in amp_in az amp hinlog_nov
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
save v(az) v(amp) v(vdd) i(vdd_nov)
tran 0.1n 8u 0 1n
let half = v(vdd)[0]/2
meas tran az_fall when v(az)=$&half fall=1
meas tran amp_rise when v(amp)=$&half rise=1
meas tran amp_fall when v(amp)=$&half fall=1
meas tran az_rise when v(az)=$&half rise=1
meas tran az_low min v(az) from=2.2u to=6u
meas tran amp_high max v(amp) from=2.2u to=6u
meas tran idd_high avg i(vdd_nov) from=4u to=6u
meas tran idd_low avg i(vdd_nov) from=1u to=1.9u
* the gap at cycle 5 must be positive; at cycle 0 the two lines cross within a
* nanosecond or so, in either order
let gap_amp_ns = 1e9*(amp_rise - az_fall)
let gap_az_ns = 1e9*(az_rise - amp_fall)
let swing_pct = 100*(amp_high - az_low)/v(vdd)[0]
echo "gap_amp_ns = $&gap_amp_ns"
echo "gap_az_ns = $&gap_az_ns"
let idd_static_na = 1e9*max(abs(idd_high), abs(idd_low))
echo "swing_pct = $&swing_pct"
echo "idd_static_na = $&idd_static_na"
.endc
.end
