hinlog pixdc: pixel, sink, cal source and bias at DC
.include benches/photodiode.inc

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)

* CONTROLS
* Every control goes through a kit buffer on the bench supply and a level shifter.
vhigh a_high 0 {vddl}
vlow a_low 0 0
xbufhigh i_high a_high vbuf 0 sg13g2_buf_1
xbuflow i_low a_low vbuf 0 sg13g2_buf_1
xlshigh vddl vdd 0 i_high on onb hinlog_ls
xlslow vddl vdd 0 i_low off offb hinlog_ls

* COLUMN
* Pixel a is selected and swept, pixel b is deselected at 1 nA.
xbias vdd 0 iref nb nc pb pc hinlog_bias
xpix vdd 0 pda pdb on off off off col calln hinlog_pix2
xsink col nb nc 0 hinlog_sink
xcal calln off offb nb nc vdd 0 hinlog_cal
xpda pda 0 hinlog_photodiode iph=0
xpdb pdb 0 hinlog_photodiode iph=1n
vdecade decade 0 -11
blight pda 0 i=pow(10, v(decade))
iprobe 0 pda dc 0 ac 1

* SINK COMPLIANCE
xsinktest sinkcol nb nc 0 hinlog_sink
vsinksrc sinksrc 0 1.5
rsink sinksrc sinkcol 1k

* CAL SOURCE
* A second cal source with en high, its calln held near the pixel level
xcaltest caltest on onb nb nc vdd 0 hinlog_cal
vcalsrc calsrc 0 1.8
rcal calsrc caltest 1k

.control
save v(pda) v(col) v(calln) v(decade) i(vcalsrc)
dc vdecade -11 -6.95 0.05

* pd and col at the decades
meas dc pd_10p find v(pda) at=-11
meas dc pd_10n find v(pda) at=-8
meas dc pd_100n find v(pda) at=-7
meas dc col_10p find v(col) at=-11
meas dc col_10n find v(col) at=-8
meas dc col_110n find v(col) at=-6.95
let pd_slope_mv = 1000*(pd_10p - pd_10n)/3
let col_slope_mv = 1000*(col_10p - col_10n)/3
let keeper_mv = 1000*(v(calln)[0] - pd_100n)

* M1 inversion coefficient
* The local pd slope at 110 nA against the weak-inversion slope at 100 pA gives the
* gm/Id ratio r, and IC = ((2/r - 1)^2 - 1)/4 in the EKV interpolation. The weak
* point is taken at 100 pA, where the dark current at 70 C moves the slope by 0.5%.
let dpd = deriv(v(pda))
let slope_weak = -dpd[20]
let slope_110n = -dpd[length(dpd)-1]
let ratio = slope_weak/slope_110n
let m1_ic = ((2/ratio - 1)^2 - 1)/4

echo "pd_slope_mv_dec = $&pd_slope_mv"
echo "col_slope_mv_dec = $&col_slope_mv"
echo "pd_10p_v = $&pd_10p"
echo "col_10p_v = $&col_10p"
echo "col_110n_v = $&col_110n"
echo "m1_ic = $&m1_ic"
echo "keeper_mv = $&keeper_mv"

* sink compliance
save v(sinkcol) i(vsinksrc)
dc vsinksrc 0 1.5 0.005
let isink = -i(vsinksrc)
let itop = isink[length(isink)-1]
let iknee = 0.99*itop
meas dc sink_knee find v(sinkcol) when isink=$&iknee
let sink_ua = 1e6*itop
let sink_knee_mv = 1000*sink_knee
echo "sink_ua = $&sink_ua"
echo "sink_knee_mv = $&sink_knee_mv"

* pd node capacitance at 10 pA, selected
save v(pda)
ac lin 1 1meg 1meg
let pd_ff = 1e15/(2*pi*1e6*abs(v(pda)))
echo "pd_ff = $&pd_ff"

* cal current
op
let ical_na = -1e9*i(vcalsrc)
echo "ical_na = $&ical_na"
.endc
.end
