hinlog kick: select kick of a 10 pA pixel and drift of 0.5 nA and 300 pA pixels
.include benches/photodiode.inc
.include ip/hinlog_cds.sp
.include benches/trim_lines.inc

* TIMING
* Full lines of 64 cycles. Pixels a, b and c are read in lines 0 to 2 and again
* one frame later, after 31 lines deselected. Pixel d fills
* the lines between, so the column sits at a pixel level as in a frame.
.param tclk=488.28125n
.param tline={64*tclk}
.param ta={2u}
.param tb={ta+tline}
.param tc={tb+tline}
.param td={tc+tline}
.param ta2={ta+32*tline}
.param tb2={ta2+tline}
.param tc2={tb2+tline}
.param tend={tc2+6*tclk}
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
vsela a_sela 0 pwl(0 0 {ta} 0 {ta+edge} {vb} {tb} {vb} {tb+edge} 0 {ta2} 0 {ta2+edge} {vb} {tb2} {vb} {tb2+edge} 0)
vselb a_selb 0 pwl(0 0 {tb} 0 {tb+edge} {vb} {tc} {vb} {tc+edge} 0 {tb2} 0 {tb2+edge} {vb} {tc2} {vb} {tc2+edge} 0)
vselc a_selc 0 pwl(0 0 {tc} 0 {tc+edge} {vb} {td} {vb} {td+edge} 0 {tc2} 0 {tc2+edge} {vb})
vseld a_seld 0 pwl(0 0 {td} 0 {td+edge} {vb} {ta2} {vb} {ta2+edge} 0)
vlow a_low 0 0
xbufa i_sela a_sela vbuf 0 sg13g2_buf_1
xbufb i_selb a_selb vbuf 0 sg13g2_buf_1
xbufc i_selc a_selc vbuf 0 sg13g2_buf_1
xbufd i_seld a_seld vbuf 0 sg13g2_buf_1
xbuflow i_low a_low vbuf 0 sg13g2_buf_1
xlsa vddl vdd 0 i_sela sela selab hinlog_ls
xlsb vddl vdd 0 i_selb selb selbb hinlog_ls
xlsc vddl vdd 0 i_selc selc selcb hinlog_ls
xlsd vddl vdd 0 i_seld seld seldb hinlog_ls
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
xcal calln low lowb nb nc vdd 0 hinlog_cal
xpix1 vdd 0 pda pdb sela selb low low col calln hinlog_pix2
xpix2 vdd 0 pdc pdd selc seld low low col calln hinlog_pix2
xpda pda 0 hinlog_photodiode iph=10p
xpdb pdb 0 hinlog_photodiode iph=0.5n
xpdc pdc 0 hinlog_photodiode iph=300p
xpdd pdd 0 hinlog_photodiode iph=1n

* OTHER PIXEL PAIRS
xpix3 vdd 0 pd4 pd5 low low low low col calln hinlog_pix2
xpix4 vdd 0 pd6 pd7 low low low low col calln hinlog_pix2
xpix5 vdd 0 pd8 pd9 low low low low col calln hinlog_pix2
xpix6 vdd 0 pd10 pd11 low low low low col calln hinlog_pix2
xpix7 vdd 0 pd12 pd13 low low low low col calln hinlog_pix2
xpix8 vdd 0 pd14 pd15 low low low low col calln hinlog_pix2
xpix9 vdd 0 pd16 pd17 low low low low col calln hinlog_pix2
xpix10 vdd 0 pd18 pd19 low low low low col calln hinlog_pix2
xpix11 vdd 0 pd20 pd21 low low low low col calln hinlog_pix2
xpix12 vdd 0 pd22 pd23 low low low low col calln hinlog_pix2
xpix13 vdd 0 pd24 pd25 low low low low col calln hinlog_pix2
xpix14 vdd 0 pd26 pd27 low low low low col calln hinlog_pix2
xpix15 vdd 0 pd28 pd29 low low low low col calln hinlog_pix2
xpix16 vdd 0 pd30 pd31 low low low low col calln hinlog_pix2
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
save v(pda) v(col) v(vbuf)
tran 1n 1.0705m 0 0.2u
let tclk = 488.28125e-9
let tline = 64*tclk
let ta2 = 2e-6 + 32*tline
let tb2 = ta2 + tline
let tc2 = tb2 + tline
let tpre = ta2
let tend = ta2 + 5*tclk - 1e-9
meas tran pd_pre find v(pda) at=$&tpre
meas tran pd_end find v(pda) at=$&tend
let kick_mv = 1000*(pd_pre - pd_end)
let tb1 = tb2 + 1e-6
let tb5 = tb2 + 5*tclk - 1e-9
meas tran colb1 find v(col) at=$&tb1
meas tran colb5 find v(col) at=$&tb5
let drift_500p_mv = 1000*abs(colb1 - colb5)
let tc1 = tc2 + 1e-6
let tc5 = tc2 + 5*tclk - 1e-9
meas tran colc1 find v(col) at=$&tc1
meas tran colc5 find v(col) at=$&tc5
let drift_300p_mv = 1000*abs(colc1 - colc5)
echo "kick_mv = $&kick_mv"
echo "drift_500p_mv = $&drift_500p_mv"
echo "drift_300p_mv = $&drift_300p_mv"
.endc
.end
