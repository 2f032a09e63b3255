hinlog model block: OTA open-loop gain at its common mode
.include header.spice
.include cells.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* OTA
* 1 Gohm and 1 F close the loop at DC only, so out sits at the common mode.
vinp inp 0 dc 1.2 ac 1
xdut vdd 0 inp inm out pb pc nb nc hinlog_ota
rfb out inm 1g
cfb inm 0 1
cload out 0 1p

.control
save v(out)
ac lin 1 100 100
let a0 = abs(v(out))
echo "a0 = $&a0"
.endc
.end
