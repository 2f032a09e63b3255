hinlog settle: reduced column, lines at 10 nA, 10 pA and 0.5 nA
.param iph0=10n iph1=10p iph2=0.5n
.include benches/photodiode.inc
.include ip/hinlog_cds.sp
.include ip/hinlog_col.sp
.include benches/reduced_column.inc

.control
set wr_singlescale
save v(col) v(out) v(a_sel0) v(a_sel1) v(a_sel2) v(i_sel0) v(i_sel1) v(i_sel2) v(i_cal0) v(i_cal1) v(i_cal2) v(vbuf)
tran 0.5n 26u 0 5n
let tclk = 488.28125e-9
let half = v(vbuf)[0]/2
meas tran line0 when v(a_sel0)=$&half rise=1
meas tran line1 when v(a_sel1)=$&half rise=1
meas tran line2 when v(a_sel2)=$&half rise=1
meas tran tsel0 when v(i_sel0)=$&half rise=1
meas tran tsel1 when v(i_sel1)=$&half rise=1
meas tran tsel2 when v(i_sel2)=$&half rise=1
meas tran tcal0 when v(i_cal0)=$&half rise=1
meas tran tcal1 when v(i_cal1)=$&half rise=1
meas tran tcal2 when v(i_cal2)=$&half rise=1

* the source edge is 1 ns, so its 50% point is 0.5 ns after the clock edge;
* select windows end at cycle 5 less 1 ns and cal windows at cycle 15 less 1 ns
let fsel0 = line0 - 0.5e-9 + 5*tclk - 1e-9
let fsel1 = line1 - 0.5e-9 + 5*tclk - 1e-9
let fsel2 = line2 - 0.5e-9 + 5*tclk - 1e-9
let fcal0 = line0 - 0.5e-9 + 15*tclk - 1e-9
let fcal1 = line1 - 0.5e-9 + 15*tclk - 1e-9
let fcal2 = line2 - 0.5e-9 + 15*tclk - 1e-9
echo "event 0 $&tsel0 $&fsel0" > events.txt
echo "event 0 $&tsel1 $&fsel1" >> events.txt
echo "event 0 $&tsel2 $&fsel2" >> events.txt
echo "event 1 $&tcal0 $&fcal0" >> events.txt
echo "event 1 $&tcal1 $&fcal1" >> events.txt
echo "event 1 $&tcal2 $&fcal2" >> events.txt

* open-loop windows, from the az and amp control edge of cycle 5 for 200 ns
let open0 = line0 + 5*tclk
let open1 = line1 + 5*tclk
let open2 = line2 + 5*tclk
let close0 = open0 + 200e-9
let close1 = open1 + 200e-9
let close2 = open2 + 200e-9
echo "event 2 $&open0 $&close0" >> events.txt
echo "event 2 $&open1 $&close1" >> events.txt
echo "event 2 $&open2 $&close2" >> events.txt
wrdata settle.wave v(col) v(out)
.endc
.end
