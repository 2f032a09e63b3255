hinlog stab: loop gain of the OTA with the sc network, auto-zero and amplify states
.include benches/photodiode.inc
.include benches/trim_lines.inc

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 1.2
vref_src vref_src 0 1.2
rref vref_src vref 1k
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* HELD CONTROLS
vaz_ctl az_ctl 0 1.2
vamp_ctl amp_ctl 0 0
xbuf_az az_in az_ctl vbuf 0 sg13g2_buf_1
xbuf_amp amp_in amp_ctl vbuf 0 sg13g2_buf_1
xls_az vddl vdd 0 az_in az azb hinlog_ls
xls_amp vddl vdd 0 amp_in amp ampb hinlog_ls

* ROW CONTROLS
* Pixel a of the first pair is selected. Every other sel and cal gate and the
* calibration source's enable sit on one shifter held low, so the keeper holds
* calln.
vsel_ctl sel_ctl 0 1.2
vlow_ctl low_ctl 0 0
xbuf_sel sel_in sel_ctl vbuf 0 sg13g2_buf_1
xbuf_low low_in low_ctl vbuf 0 sg13g2_buf_1
xls_sel vddl vdd 0 sel_in sel selb_unused hinlog_ls
xls_low vddl vdd 0 low_in low lowb hinlog_ls

* COLUMN
xpix0 vdd 0 pd0 pd1 sel low low low col calln hinlog_pix2
xpix1 vdd 0 pd2 pd3 low low low low col calln hinlog_pix2
xpix2 vdd 0 pd4 pd5 low low low low col calln hinlog_pix2
xpix3 vdd 0 pd6 pd7 low low low low col calln hinlog_pix2
xpix4 vdd 0 pd8 pd9 low low low low col calln hinlog_pix2
xpix5 vdd 0 pd10 pd11 low low low low col calln hinlog_pix2
xpix6 vdd 0 pd12 pd13 low low low low col calln hinlog_pix2
xpix7 vdd 0 pd14 pd15 low low low low col calln hinlog_pix2
xpix8 vdd 0 pd16 pd17 low low low low col calln hinlog_pix2
xpix9 vdd 0 pd18 pd19 low low low low col calln hinlog_pix2
xpix10 vdd 0 pd20 pd21 low low low low col calln hinlog_pix2
xpix11 vdd 0 pd22 pd23 low low low low col calln hinlog_pix2
xpix12 vdd 0 pd24 pd25 low low low low col calln hinlog_pix2
xpix13 vdd 0 pd26 pd27 low low low low col calln hinlog_pix2
xpix14 vdd 0 pd28 pd29 low low low low col calln hinlog_pix2
xpix15 vdd 0 pd30 pd31 low low low low col calln hinlog_pix2
xpd0 pd0 0 hinlog_photodiode iph=1n
xpd1 pd1 0 hinlog_photodiode iph=1n
xpd2 pd2 0 hinlog_photodiode iph=1n
xpd3 pd3 0 hinlog_photodiode iph=1n
xpd4 pd4 0 hinlog_photodiode iph=1n
xpd5 pd5 0 hinlog_photodiode iph=1n
xpd6 pd6 0 hinlog_photodiode iph=1n
xpd7 pd7 0 hinlog_photodiode iph=1n
xpd8 pd8 0 hinlog_photodiode iph=1n
xpd9 pd9 0 hinlog_photodiode iph=1n
xpd10 pd10 0 hinlog_photodiode iph=1n
xpd11 pd11 0 hinlog_photodiode iph=1n
xpd12 pd12 0 hinlog_photodiode iph=1n
xpd13 pd13 0 hinlog_photodiode iph=1n
xpd14 pd14 0 hinlog_photodiode iph=1n
xpd15 pd15 0 hinlog_photodiode iph=1n
xpd16 pd16 0 hinlog_photodiode iph=1n
xpd17 pd17 0 hinlog_photodiode iph=1n
xpd18 pd18 0 hinlog_photodiode iph=1n
xpd19 pd19 0 hinlog_photodiode iph=1n
xpd20 pd20 0 hinlog_photodiode iph=1n
xpd21 pd21 0 hinlog_photodiode iph=1n
xpd22 pd22 0 hinlog_photodiode iph=1n
xpd23 pd23 0 hinlog_photodiode iph=1n
xpd24 pd24 0 hinlog_photodiode iph=1n
xpd25 pd25 0 hinlog_photodiode iph=1n
xpd26 pd26 0 hinlog_photodiode iph=1n
xpd27 pd27 0 hinlog_photodiode iph=1n
xpd28 pd28 0 hinlog_photodiode iph=1n
xpd29 pd29 0 hinlog_photodiode iph=1n
xpd30 pd30 0 hinlog_photodiode iph=1n
xpd31 pd31 0 hinlog_photodiode iph=1n
xsink col nb nc 0 hinlog_sink
xcal calln low lowb nb nc vdd 0 hinlog_cal

* WIRE LOADS (ESTIMATE)
cwire_col col 0 7f   $ 64 um of Metal2 that no pixel pair carries
cwire_calln calln 0 7f

* LOOP
xota vdd 0 vref inm ota_out pb pc nb nc hinlog_ota
xnov vdd 0 az amp az_switch amp_switch hinlog_nov
xsc col inm sc_out vref az_switch amp_switch 0 vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_sc
xcload sc_out 0 cap_cmim w=25.8u l=25.8u   $ 1 pF
* In the amplify state inm has no DC path, so 1 Gohm stands for the charge
* that holds it. Its pole is near 1 kHz, far below the loop's crossover.
rhold inm ota_out 1g

* MIDDLEBROOK PROBE
vprobe sc_out ota_out dc 0 ac 1
iprobe 0 sc_out dc 0 ac 0

.control
* AUTO-ZERO LOOP
ac dec 20 1 1g
let tv = -v(ota_out)/v(sc_out)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 1g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_az_deg find loop_deg at=ugb_hz
let pm_deg = 180 + phase_az_deg
let ugb_mhz = ugb_hz/1e6
let dc_gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugb_mhz = $&ugb_mhz"
echo "dc_gain_db = $&dc_gain_db"

* AMPLIFY LOOP
alter vaz_ctl dc=0
alter vamp_ctl dc=1.2
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 1 1g
let tv = -v(ota_out)/v(sc_out)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 1g
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb_amp_hz when loop_db=0 fall=1
meas ac phase_amp_deg find loop_deg at=ugb_amp_hz
let pm_amp_deg = 180 + phase_amp_deg
let ugb_amp_mhz = ugb_amp_hz/1e6
echo "pm_amp_deg = $&pm_amp_deg"
echo "ugb_amp_mhz = $&ugb_amp_mhz"
.endc
.end
