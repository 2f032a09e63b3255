hinlog ota_cell: open-loop gain and unity-gain bandwidth of the OTA into 1 pF
.include ip/hinlog_bias.sp

* SUPPLIES AND BIAS
* The OTA has a supply of its own, so its current is read apart from the bias block's.
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* OTA
* 1 Gohm and 1 F close the loop at DC only, so out sits at the common mode of 1.2 V
* and the loop is open from far below 1 Hz.
vinp inp 0 dc 1.2 ac 1
xdut vdd_ota 0 inp inm out pb pc nb nc hinlog_ota
rfb out inm 1g
cfb inm 0 1
cload out 0 1p

.control
save v(out) i(vdd_ota)
op
let ota_ua = -i(vdd_ota)*1e6
let out_v = v(out)
echo "ota_ua = $&ota_ua"
echo "out_v = $&out_v"

ac dec 20 1 1g
let gain_db = db(v(out))
let phase_deg = 180/pi*cph(v(out))
let dc_gain_db = gain_db[0]
meas ac ugb_hz when gain_db=0 fall=1
meas ac phase_ugb_deg find phase_deg at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_ugb_deg
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
