hinlog model block: auto-zeroed amplifier, two calibration steps and a small step
.include header.spice
.include cells.spice
.include ip/hinlog_cds.sp
.include benches/trim_lines.inc
.param tclk=488.28125n tprev=2u tline=5u tline2={tline+20*tclk} tstep={tline2+16*tclk}
.param vfirst=0.80 vprev=0.54 vsig=0.90 vcal=0.64 vcal2=0.84 vsmall=0.82

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
vref_src vref_src 0 1.2
rref vref_src vref 1k
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
xbias vdd 0 iref nb nc pb pc hinlog_bias

* CONTROLS
* A short previous line leaves out high. Line 1 steps the column by 260 mV at
* calibration, line 2 by 60 mV and then by 20 mV more with a fast edge.
vaz_ctl az_ctl 0 pwl(0 {vddl} {tprev} {vddl} {tprev+1n} 0
+ {tline} 0 {tline+1n} {vddl} {tline+5*tclk} {vddl} {tline+5*tclk+1n} 0
+ {tline2} 0 {tline2+1n} {vddl} {tline2+5*tclk} {vddl} {tline2+5*tclk+1n} 0)
vamp_ctl amp_ctl 0 pwl(0 0 {tprev} 0 {tprev+1n} {vddl}
+ {tline} {vddl} {tline+1n} 0 {tline+5*tclk} 0 {tline+5*tclk+1n} {vddl}
+ {tline2} {vddl} {tline2+1n} 0 {tline2+5*tclk} 0 {tline2+5*tclk+1n} {vddl})
xbuf_az az_in az_ctl vbuf 0 sg13g2_buf_1
xbuf_amp amp_in amp_ctl vbuf 0 sg13g2_buf_1
xls_az vddl vdd 0 az_in az azb hinlog_ls
xls_amp vddl vdd 0 amp_in amp ampb hinlog_ls

* COLUMN
vcol_src col_src 0 pwl(0 {vfirst} {tprev+2*tclk} {vfirst} {tprev+2*tclk+200n} {vprev}
+ {tline} {vprev} {tline+20n} {vsig} {tline+7*tclk} {vsig} {tline+7*tclk+200n} {vcal}
+ {tline2} {vcal} {tline2+20n} {vsig} {tline2+7*tclk} {vsig} {tline2+7*tclk+200n} {vcal2}
+ {tstep} {vcal2} {tstep+5n} {vsmall})
rcol col_src col 35k   $ follower output resistance
ccol col 0 200f   $ column line and pixels, estimate

* SWITCHING TIME POINTS
* Lines 1 and 2 run the line schedule from tline, one line period apart.
.include benches/timepoints.inc
xtimepoints hinlog_timepoints first={tline} line={tline2-tline} tclk={tclk}

* AMPLIFIER
xcds vdd 0 col vref out az amp pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_cds
xcload out 0 cap_cmim w=25.8u l=25.8u   $ 1 pF

.control
save v(out) v(col) v(vref)
tran 1n 28u 0 4n
let tclk = 488.28125e-9
let tline = 5e-6
let tline2 = tline + 20*tclk
let tstep = tline2 + 16*tclk
let sig1 = tline + 5*tclk - 1e-9
let held1 = tline + 15*tclk - 1e-9
let sig2 = tline2 + 5*tclk - 1e-9
let held2 = tline2 + 15*tclk - 1e-9
let step1 = tstep + 100e-9
let step2 = tstep + 200e-9
let middle = tstep + 5*tclk
let final = tstep + 10*tclk
let out_ref = v(out) - v(vref)
meas tran m_col_sig1 find v(col) at=$&sig1
meas tran m_col_cal1 find v(col) at=$&held1
meas tran m_out_held1 find out_ref at=$&held1
meas tran m_col_sig2 find v(col) at=$&sig2
meas tran m_col_cal2 find v(col) at=$&held2
meas tran m_out_held2 find out_ref at=$&held2
meas tran m_out_step1 find out_ref at=$&step1
meas tran m_out_step2 find out_ref at=$&step2
meas tran m_out_middle find out_ref at=$&middle
meas tran m_out_final find out_ref at=$&final
echo "col_sig1 = $&m_col_sig1"
echo "col_cal1 = $&m_col_cal1"
echo "out_held1 = $&m_out_held1"
echo "col_sig2 = $&m_col_sig2"
echo "col_cal2 = $&m_col_cal2"
echo "out_held2 = $&m_out_held2"
echo "out_step1 = $&m_out_step1"
echo "out_step2 = $&m_out_step2"
echo "out_middle = $&m_out_middle"
echo "out_final = $&m_out_final"
.endc
.end
