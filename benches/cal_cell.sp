hinlog cal_cell: calibration current into calln at 1.8 V with en high, biased from hinlog_bias
.include ip/hinlog_bias.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* CONTROLS
* en high and enb low open the keeper's switch, so calln carries the sink alone.
ven ensrc 0 {vdd}
ren ensrc en 1k
venb enbsrc 0 0
renb enbsrc enb 1k

* CAL SOURCE
xdut calln en enb nb nc vdd 0 hinlog_cal
vcal calsrc 0 1.8
rcal calsrc calln 1k

.control
save i(vcal)
op
let ical_na = -1e9*i(vcal)
echo "ical_na = $&ical_na"
.endc
.end
