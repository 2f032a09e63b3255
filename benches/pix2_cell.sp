hinlog pix2_cell: pd of the selected pixel against photocurrent, column at 1 uA
.include benches/photodiode.inc

* SUPPLIES
vdd vdd 0 {vdd}

* COLUMN
* Pixel a is selected and swept, pixel b is deselected at 1 nA. The sink is a
* 1 uA source with 1 Gohm across it. calln is held near the keeper's level through
* 100 kohm, and its value matters little because both switches are off.
xpix vdd 0 pda pdb vdd 0 0 0 col calln hinlog_pix2
icol col 0 1u
rcol col 0 1g
vcalln callnsrc 0 2.0
rcalln callnsrc calln 100k
xpda pda 0 hinlog_photodiode iph=0
xpdb pdb 0 hinlog_photodiode iph=1n
vdecade decade 0 -11
blight pda 0 i=pow(10, v(decade))

.control
save v(pda) v(decade)
dc vdecade -11 -8 0.125

* least-squares slope, sign turned so that pd falling with light is positive
let x = v(decade)
let y = v(pda)
let dx = x - mean(x)
let dy = y - mean(y)
let pd_slope_mv_dec = -1000*mean(dx*dy)/mean(dx*dx)
meas dc pd_10p find v(pda) at=-11
meas dc pd_10n find v(pda) at=-8
echo "pd_slope_mv_dec = $&pd_slope_mv_dec"
.endc
.end
