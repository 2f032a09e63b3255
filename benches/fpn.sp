hinlog fpn: reduced column, rows at 10 pA, 1 nA and 10 nA, then the sink's compliance
.param iph0=10p iph1=1n iph2=10n
.include benches/photodiode.inc
.include ip/hinlog_cds.sp
.include ip/hinlog_col.sp
.include benches/reduced_column.inc

* COMPLIANCE PROBE
* A kit switch, open during the transient, lets a bench source force the
* column line in the .dc sweep that follows it.
vforce force 0 0
vprobe probe 0 0
xprobe col probe force 0 sg13_hv_nmos w=2u l=1u

.control
set wr_singlescale
save v(col) v(out) v(vref) v(a_sel0) v(a_sel1) v(a_sel2) v(vbuf)
tran 1n 26u 0 100n
let tclk = 488.28125e-9
let half = v(vbuf)[0]/2
meas tran line0 when v(a_sel0)=$&half rise=1
meas tran line1 when v(a_sel1)=$&half rise=1
meas tran line2 when v(a_sel2)=$&half rise=1

* held output at cycle 15 less 1 ns, raw column at cycle 5 less 1 ns
let hold0 = line0 - 0.5e-9 + 15*tclk - 1e-9
let hold1 = line1 - 0.5e-9 + 15*tclk - 1e-9
let hold2 = line2 - 0.5e-9 + 15*tclk - 1e-9
let held_output = v(out) - v(vref)
let raw1 = line1 - 0.5e-9 + 5*tclk - 1e-9
meas tran out0 find held_output at=$&hold0
meas tran out1 find held_output at=$&hold1
meas tran out2 find held_output at=$&hold2
meas tran column_raw find v(col) at=$&raw1
meas tran column_cal find v(col) at=$&hold2
let cds_10p_mv = out0*1e3
let cds_1n_mv = out1*1e3
let cds_10n_mv = out2*1e3
let raw_1n_mv = column_raw*1e3
let vcol_cal_mv = column_cal*1e3
echo "cds_10p_mv = $&cds_10p_mv"
echo "cds_1n_mv = $&cds_1n_mv"
echo "cds_10n_mv = $&cds_10n_mv"
echo "raw_1n_mv = $&raw_1n_mv"
echo "vcol_cal_mv = $&vcol_cal_mv"
let slope_mv_dec = (cds_10p_mv - cds_10n_mv)/3
echo "slope_mv_dec = $&slope_mv_dec"
echo "vcol_cal $&column_cal" > column.txt

* open-loop windows, from the az and amp control edge of cycle 5 for 200 ns
let open0 = line0 + 5*tclk
let open1 = line1 + 5*tclk
let open2 = line2 + 5*tclk
let close0 = open0 + 200e-9
let close1 = open1 + 200e-9
let close2 = open2 + 200e-9
echo "event 2 $&open0 $&close0" > events.txt
echo "event 2 $&open1 $&close1" >> events.txt
echo "event 2 $&open2 $&close2" >> events.txt
wrdata open.wave v(out)

* every row is deselected at time zero, which is where the sweep's sources sit
alter vprobe dc = 3.0
save v(col) i(vforce)
dc vforce 0 1.6 20m
let sink = -i(vforce)
wrdata sink.wave v(col) sink
.endc
.end
