hinlog recover: recovery of a 10 pA pixel after its calibration
.include benches/photodiode.inc
.include ip/hinlog_cds.sp
.include benches/trim_lines.inc

* TIMING
* Pixel b (1 nA) holds the column before and after the line of pixel a (10 pA).
.param tclk=488.28125n
.param t0=20u
.param tcal={t0+7*tclk}
.param toff={t0+64*tclk}
.param tend={toff+1.2m}
.param vb={vddl}
.param edge=1n

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k

* CONTROLS
vsela a_sela 0 pwl(0 0 {t0} 0 {t0+edge} {vb} {toff} {vb} {toff+edge} 0)
vselb a_selb 0 pwl(0 {vb} {t0} {vb} {t0+edge} 0 {toff} 0 {toff+edge} {vb})
vcala a_cala 0 pwl(0 0 {tcal} 0 {tcal+edge} {vb} {toff} {vb} {toff+edge} 0)
vcalen a_calen 0 pwl(0 0 {tcal} 0 {tcal+edge} {vb} {toff} {vb} {toff+edge} 0)
vlow a_low 0 0
xbufsela i_sela a_sela vbuf 0 sg13g2_buf_1
xbufselb i_selb a_selb vbuf 0 sg13g2_buf_1
xbufcala i_cala a_cala vbuf 0 sg13g2_buf_1
xbufcalen i_calen a_calen vbuf 0 sg13g2_buf_1
xbuflow i_low a_low vbuf 0 sg13g2_buf_1
xlssela vddl vdd 0 i_sela sela selab hinlog_ls
xlsselb vddl vdd 0 i_selb selb selbb hinlog_ls
xlscala vddl vdd 0 i_cala cala calab hinlog_ls
xlscalen vddl vdd 0 i_calen calen calenb hinlog_ls
xlslow vddl vdd 0 i_low low lowb hinlog_ls

* AMPLIFIER CONTROLS
* The amplifier stays in auto-zero, so Cin loads col against a held inm.
vaz a_az 0 {vb}
vamp a_amp 0 0
xbufaz i_az a_az vbuf 0 sg13g2_buf_1
xbufamp i_amp a_amp vbuf 0 sg13g2_buf_1
xlsaz vddl vdd 0 i_az az azb hinlog_ls
xlsamp vddl vdd 0 i_amp amp ampb hinlog_ls

* COLUMN
xbias vdd 0 iref nb nc pb pc hinlog_bias
xsink col nb nc 0 hinlog_sink
xcal calln calen calenb nb nc vdd 0 hinlog_cal
xpix vdd 0 pda pdb sela selb cala low col calln hinlog_pix2
xpda pda 0 hinlog_photodiode iph=10p
xpdb pdb 0 hinlog_photodiode iph=1n

* OTHER PIXEL PAIRS
xpix1 vdd 0 pd2 pd3 low low low low col calln hinlog_pix2
xpix2 vdd 0 pd4 pd5 low low low low col calln hinlog_pix2
xpix3 vdd 0 pd6 pd7 low low low low col calln hinlog_pix2
xpix4 vdd 0 pd8 pd9 low low low low col calln hinlog_pix2
xpix5 vdd 0 pd10 pd11 low low low low col calln hinlog_pix2
xpix6 vdd 0 pd12 pd13 low low low low col calln hinlog_pix2
xpix7 vdd 0 pd14 pd15 low low low low col calln hinlog_pix2
xpix8 vdd 0 pd16 pd17 low low low low col calln hinlog_pix2
xpix9 vdd 0 pd18 pd19 low low low low col calln hinlog_pix2
xpix10 vdd 0 pd20 pd21 low low low low col calln hinlog_pix2
xpix11 vdd 0 pd22 pd23 low low low low col calln hinlog_pix2
xpix12 vdd 0 pd24 pd25 low low low low col calln hinlog_pix2
xpix13 vdd 0 pd26 pd27 low low low low col calln hinlog_pix2
xpix14 vdd 0 pd28 pd29 low low low low col calln hinlog_pix2
xpix15 vdd 0 pd30 pd31 low low low low col calln hinlog_pix2
xpd2 pd2 0 hinlog_photodiode iph=1n
xpd3 pd3 0 hinlog_photodiode iph=1n
xpd4 pd4 0 hinlog_photodiode iph=1n
xpd5 pd5 0 hinlog_photodiode iph=1n
xpd6 pd6 0 hinlog_photodiode iph=1n
xpd7 pd7 0 hinlog_photodiode iph=1n
xpd8 pd8 0 hinlog_photodiode iph=1n
xpd9 pd9 0 hinlog_photodiode iph=1n
xpd10 pd10 0 hinlog_photodiode iph=1n
xpd11 pd11 0 hinlog_photodiode iph=1n
xpd12 pd12 0 hinlog_photodiode iph=1n
xpd13 pd13 0 hinlog_photodiode iph=1n
xpd14 pd14 0 hinlog_photodiode iph=1n
xpd15 pd15 0 hinlog_photodiode iph=1n
xpd16 pd16 0 hinlog_photodiode iph=1n
xpd17 pd17 0 hinlog_photodiode iph=1n
xpd18 pd18 0 hinlog_photodiode iph=1n
xpd19 pd19 0 hinlog_photodiode iph=1n
xpd20 pd20 0 hinlog_photodiode iph=1n
xpd21 pd21 0 hinlog_photodiode iph=1n
xpd22 pd22 0 hinlog_photodiode iph=1n
xpd23 pd23 0 hinlog_photodiode iph=1n
xpd24 pd24 0 hinlog_photodiode iph=1n
xpd25 pd25 0 hinlog_photodiode iph=1n
xpd26 pd26 0 hinlog_photodiode iph=1n
xpd27 pd27 0 hinlog_photodiode iph=1n
xpd28 pd28 0 hinlog_photodiode iph=1n
xpd29 pd29 0 hinlog_photodiode iph=1n
xpd30 pd30 0 hinlog_photodiode iph=1n
xpd31 pd31 0 hinlog_photodiode iph=1n

* AMPLIFIER
xcds vdd 0 col vref out az amp pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_cds
xcload out 0 cap_cmim w=25.8u l=25.8u   $ 1 pF, the next stage

* WIRE LOADS (ESTIMATE)
cwire_col col 0 7f   $ 64 um of Metal2 that no pixel pair carries
cwire_calln calln 0 7f

.control
save v(pda) v(a_cala) v(vbuf)
tran 1n 1.2513m 0 0.5u
let t0 = 20e-6
let half = v(vbuf)[0]/2
meas tran pd_ref find v(pda) at=$&t0
meas tran tcalfall when v(a_cala)=$&half fall=1
let pd_cal_mv = 1000*(pd_ref - vecmin(v(pda)))
echo "pd_cal_mv = $&pd_cal_mv"
let stop = time[length(time)-1]
echo "recover $&t0 $&tcalfall $&stop" > events.txt
set wr_singlescale
wrdata recover.wave v(pda)
.endc
.end
