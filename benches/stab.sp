hinlog stab: loop gain of the OTA with the sc network, auto-zero and amplify states

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 1.2
vref_src vref_src 0 1.2
rref vref_src vref 1k
iref vdd iref 1u
xbias vdd 0 iref nb nc pb pc hinlog_bias

* HELD CONTROLS
vaz_ctl az_ctl 0 1.2
vamp_ctl amp_ctl 0 0
xbuf_az az_in az_ctl vbuf 0 sg13g2_buf_1
xbuf_amp amp_in amp_ctl vbuf 0 sg13g2_buf_1
xls_az vddl vdd 0 az_in az azb hinlog_ls
xls_amp vddl vdd 0 amp_in amp ampb hinlog_ls

* COLUMN
vcol_src col_src 0 0.8
rcol col_src col 35k   $ follower output resistance
ccol col 0 200f   $ column line and pixels, estimate

* LOOP
xota vdd 0 vref inm ota_out pb pc nb nc hinlog_ota
xsc col inm sc_out vref az amp 0 hinlog_sc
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
