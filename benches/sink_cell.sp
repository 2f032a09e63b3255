hinlog sink_cell: sink current with its drain at 1.5 V and its compliance, biased from hinlog_bias
.include ip/hinlog_bias.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* SINK
* The column source feeds through 1 kohm, so col is read on the sink's side of it.
xdut col nb nc 0 hinlog_sink
vcol colsrc 0 1.5
rcol colsrc col 1k

.control
save v(col) i(vcol)
dc vcol 0 1.5 0.005
let isink = -i(vcol)
let itop = isink[length(isink)-1]
let iknee = 0.99*itop
meas dc knee find v(col) when isink=$&iknee
let sink_ua = 1e6*itop
let knee_mv = 1000*knee
echo "sink_ua = $&sink_ua"
echo "knee_mv = $&knee_mv"
.endc
.end
