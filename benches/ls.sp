hinlog_ls: delay, swing and gate stress of one level shifter

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}

* STIMULUS THROUGH A KIT BUFFER
vctl ctl 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
xbuf in ctl vbuf 0 sg13g2_buf_1

* DEVICE AND LOAD
xls vddl vdd 0 in out outb hinlog_ls
cout out 0 50f   $ row gates and wire, estimate
coutb outb 0 50f   $ same load on the complement

.control
save v(in) v(out) v(outb) v(vdd) v(vddl) v(xls.inb) v(xls.mid_set) v(xls.mid_reset) v(xls.nset) v(xls.nreset) i(vdd) i(vddl)
tran 0.1n 5u 0 1n
let half = v(vdd)[0] / 2
let half_in = v(vddl)[0] / 2
meas tran t_in_rise when v(in)=$&half_in rise=1
meas tran t_in_fall when v(in)=$&half_in fall=1
meas tran t_out_rise when v(out)=$&half rise=1
meas tran t_out_fall when v(out)=$&half fall=1
meas tran t_outb_fall when v(outb)=$&half fall=1
meas tran t_outb_rise when v(outb)=$&half rise=1
meas tran out_high avg v(out) from=2u to=2.9u
meas tran out_low avg v(out) from=4u to=4.9u
meas tran outb_high avg v(outb) from=4u to=4.9u
meas tran outb_low avg v(outb) from=2u to=2.9u
meas tran idd_high avg i(vdd) from=2u to=2.9u
meas tran idd_low avg i(vdd) from=4u to=4.9u
meas tran iddl_high avg i(vddl) from=2u to=2.9u
meas tran iddl_low avg i(vddl) from=4u to=4.9u
let out_rise_ns = (t_out_rise - t_in_rise) * 1e9
let out_fall_ns = (t_out_fall - t_in_fall) * 1e9
let outb_fall_ns = (t_outb_fall - t_in_rise) * 1e9
let outb_rise_ns = (t_outb_rise - t_in_fall) * 1e9
let delay_ns = max(max(out_rise_ns, out_fall_ns), max(outb_rise_ns, outb_fall_ns))
let swing_pct = 100*min(out_high - out_low, outb_high - outb_low)/v(vdd)[0]
let idd_static_pa = max(abs(idd_high), abs(idd_low)) * 1e12
let iddl_static_pa = max(abs(iddl_high), abs(iddl_low)) * 1e12
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "swing_pct = $&swing_pct"
echo "idd_static_pa = $&idd_static_pa"
echo "iddl_static_pa = $&iddl_static_pa"

* node waves for the gate stress of every device, named as inside hinlog_ls
set wr_singlescale
echo "nodes in inb mid_set mid_reset nset nreset out outb vdd vddl" > ls.nodes
wrdata ls.wave v(in) v(xls.inb) v(xls.mid_set) v(xls.mid_reset) v(xls.nset) v(xls.nreset) v(out) v(outb) v(vdd) v(vddl)
.endc
.end
