hinlog cds: one line of the auto-zeroed amplifier, signal step then calibration step
* The column is driven from a bench source through 35 kohm and 200 fF, which
* stand for the selected follower and the column line. The stand-in is meant,
* because this is the amplifier's own bench. The whole-column benches settle,
* resp and frame judge the real drive of the pixels, the sink and the wire.
.include ip/hinlog_cds.sp
.include benches/trim_lines.inc
.param tclk=488.28125n tprev=2u tline=5u
.param vfirst=0.80 vprev=0.54 vsig=0.90 vcal=0.64

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdd_amp vdd_amp 0 {vdd}   $ own supply, for the amplifier's current
vddl vddl 0 {vddl}
vbuf vbuf 0 1.2
vref_src vref_src 0 1.2
rref vref_src vref 1k
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* CONTROLS
* A short previous line (auto-zero from the reset state, then amplify after a
* 260 mV calibration step) leaves out high, so the line under test starts
* with the largest step at cycle 0.
vaz_ctl az_ctl 0 pwl(0 1.2 {tprev} 1.2 {tprev+1n} 0
+ {tline} 0 {tline+1n} 1.2 {tline+5*tclk} 1.2 {tline+5*tclk+1n} 0)
vamp_ctl amp_ctl 0 pwl(0 0 {tprev} 0 {tprev+1n} 1.2
+ {tline} 1.2 {tline+1n} 0 {tline+5*tclk} 0 {tline+5*tclk+1n} 1.2)
xbuf_az az_in az_ctl vbuf 0 sg13g2_buf_1
xbuf_amp amp_in amp_ctl vbuf 0 sg13g2_buf_1
xls_az vddl vdd 0 az_in az azb hinlog_ls
xls_amp vddl vdd 0 amp_in amp ampb hinlog_ls

* SWITCHING TIME POINTS
* The line under test runs the line schedule from tline.
.include benches/timepoints.inc
xtimepoints hinlog_timepoints first={tline} line={64*tclk} tclk={tclk}

* COLUMN
vcol_src col_src 0 pwl(0 {vfirst} {tprev+2*tclk} {vfirst} {tprev+2*tclk+200n} {vprev}
+ {tline} {vprev} {tline+20n} {vsig} {tline+7*tclk} {vsig} {tline+7*tclk+200n} {vcal})
rcol col_src col 35k   $ follower output resistance
ccol col 0 200f   $ column line and pixels, estimate

* AMPLIFIER
xcds vdd_amp 0 col vref out az amp pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_cds
xcload out 0 cap_cmim w=25.8u l=25.8u   $ 1 pF

.control
save v(out) v(col) v(vref) v(az_in) v(amp_in) i(vdd_amp)
tran 1n 36u 0 4n
let tclk = 488.28125e-9
let tline = 5e-6

* EVENT TIMES
meas tran t_az when v(az_in)=0.6 rise=1 from=4.5u
let t_cal = tline + 7*tclk
let t_sel_end = tline + 5*tclk - 1e-9
let t_held = tline + 15*tclk - 1e-9
let t_hold_end = tline + 63*tclk - 1e-9

* FINAL VALUES
meas tran out_prev find v(out) at=4.999u
meas tran out_sel find v(out) at=t_sel_end
meas tran out_held find v(out) at=t_held
meas tran out_hold_end find v(out) at=t_hold_end
meas tran col_sig find v(col) at=t_sel_end
meas tran col_cal find v(col) at=t_held
meas tran vref_held find v(vref) at=t_held

* SETTLING INTO 2 MV
let dev_sel = abs(v(out) - out_sel)
let dev_cal = abs(v(out) - out_held)
meas tran t_sel_last when dev_sel=2m cross=last from=t_az to=t_sel_end
meas tran t_cal_last when dev_cal=2m cross=last from=t_cal to=t_held

* SLEW, 20 TO 80 PERCENT
* Only the fall at cycle 0 is slew-limited. The rise after calibration follows
* the column ramp.
let fall_hi = out_sel + 0.8*(out_prev - out_sel)
let fall_lo = out_sel + 0.2*(out_prev - out_sel)
meas tran t_fall_hi when v(out)=fall_hi fall=1 from=t_az
meas tran t_fall_lo when v(out)=fall_lo fall=1 from=t_az

* OPEN-LOOP EXCURSION
* from the az and amp control edge of cycle 5 until 200 ns later, past the
* non-overlap gap and the closing of the amplify loop
let t_open = tline + 5*tclk
let t_open_end = t_open + 200e-9
meas tran out_open find v(out) at=t_open
meas tran out_open_max max v(out) from=t_open to=t_open_end
meas tran out_open_min min v(out) from=t_open to=t_open_end

* SUPPLY CURRENT WHILE HOLDING
let t_idle_start = tline + 20*tclk
meas tran i_amp avg i(vdd_amp) from=t_idle_start to=t_hold_end

let out_err_mv = 1e3*(out_held - vref_held - (col_sig - col_cal))
let settle_sel_ns = 1e9*(t_sel_last - t_az)
let settle_cal_ns = 1e9*(t_cal_last - t_cal)
let droop_mv = 1e3*(out_hold_end - out_held)
let slew_v_us = 0.6*(out_prev - out_sel)/(t_fall_lo - t_fall_hi)/1e6
let amp_ua = -1e6*i_amp
let openloop_mv = 1e3*max(out_open_max - out_open, out_open - out_open_min)
echo "out_err_mv = $&out_err_mv"
echo "settle_sel_ns = $&settle_sel_ns"
echo "settle_cal_ns = $&settle_cal_ns"
echo "droop_mv = $&droop_mv"
echo "slew_v_us = $&slew_v_us"
echo "amp_ua = $&amp_ua"
echo "openloop_mv = $&openloop_mv"
.endc
.end
