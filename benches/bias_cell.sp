hinlog bias_cell: unit copies of nb and pb, each under its cascode, drains at 1.5 V
vdd vdd 0 {vdd}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xdut vdd 0 iref nb nc pb pc hinlog_bias

* NMOS COPY
* A 4/2 unit on nb under a 4/1 cascode on nc, the column sink's pair
xncas ndrain nc nx 0 sg13_hv_nmos w=4u l=1u
xnunit nx nb 0 0 sg13_hv_nmos w=4u l=2u
vn nsrc 0 1.5
rn nsrc ndrain 1k

* PMOS COPY
* A 4/2 unit on pb under a 4/1 cascode on pc, the OTA's tail and mirror units
xpunit px pb vdd vdd sg13_hv_pmos w=4u l=2u
xpcas pdrain pc px vdd sg13_hv_pmos w=4u l=1u
vp psrc 0 1.5
rp psrc pdrain 1k

.control
save i(vn) i(vp)
op
let ncopy_ua = -1e6*i(vn)
let pcopy_ua = 1e6*i(vp)
echo "ncopy_ua = $&ncopy_ua"
echo "pcopy_ua = $&pcopy_ua"
.endc
.end
