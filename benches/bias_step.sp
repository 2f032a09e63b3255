hinlog bias_step: iref and a copied unit after a 1% step of the reference current
vdd vdd 0 {vdd}
iref vdd iref pwl(0 1u 2u 1u 2.001u 1.01u)
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xdut vdd 0 iref nb nc pb pc hinlog_bias

* NMOS COPY
* A 4/2 unit on nb under a 4/1 cascode on nc, the column sink's pair
xncas ndrain nc nx 0 sg13_hv_nmos w=4u l=1u
xnunit nx nb 0 0 sg13_hv_nmos w=4u l=2u
vn nsrc 0 1.5
rn nsrc ndrain 1k

* PMOS COPY
xpunit px pb vdd vdd sg13_hv_pmos w=4u l=2u
xpcas pdrain pc px vdd sg13_hv_pmos w=4u l=1u
vp psrc 0 1.5
rp psrc pdrain 1k

.control
save v(iref) i(vn) @iref[current]
tran 1n 14u
meas tran tstep when @iref[current]=1.005u rise=1
let stop = time[length(time)-1]
echo "step $&tstep $&stop" > events.txt
set wr_singlescale
wrdata bias_step.wave v(iref) i(vn)
.endc
.end
