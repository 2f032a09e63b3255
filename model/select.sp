hinlog model block: select kick of a 10 pA pixel and its decay at 0.5 nA
.include header.spice
.include cells.spice
.include benches/photodiode.inc
.include ip/hinlog_cds.sp
.include benches/trim_lines.inc

* TIMING
* Pixel c, at 1 nA and calibrated from cycle 2, stands for the previous line, so
* the column sits at a calibration level when a (10 pA) and then b (0.5 nA) are
* selected. Six cycles of each are run, up to the end of auto-zero.
.param tclk=488.28125n
.param tc1=1u
.param ta={tc1+8*tclk}
.param tc2={ta+6*tclk}
.param tb={tc2+8*tclk}
.param tend={tb+6*tclk}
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
vsela a_sela 0 pwl(0 0 {ta} 0 {ta+edge} {vb} {tc2} {vb} {tc2+edge} 0)
vselb a_selb 0 pwl(0 0 {tb} 0 {tb+edge} {vb})
vselc a_selc 0 pwl(0 0 {tc1} 0 {tc1+edge} {vb} {ta} {vb} {ta+edge} 0 {tc2} 0 {tc2+edge} {vb} {tb} {vb} {tb+edge} 0)
vcalc a_calc 0 pwl(0 0 {tc1+2*tclk} 0 {tc1+2*tclk+edge} {vb} {ta} {vb} {ta+edge} 0
+ {tc2+2*tclk} 0 {tc2+2*tclk+edge} {vb} {tb} {vb} {tb+edge} 0)
vlow a_low 0 0
vaz a_az 0 {vb}
xbufa i_sela a_sela vbuf 0 sg13g2_buf_1
xbufb i_selb a_selb vbuf 0 sg13g2_buf_1
xbufc i_selc a_selc vbuf 0 sg13g2_buf_1
xbufcal i_calc a_calc vbuf 0 sg13g2_buf_1
xbuflow i_low a_low vbuf 0 sg13g2_buf_1
xbufaz i_az a_az vbuf 0 sg13g2_buf_1
xlsa vddl vdd 0 i_sela sela selab hinlog_ls
xlsb vddl vdd 0 i_selb selb selbb hinlog_ls
xlsc vddl vdd 0 i_selc selc selcb hinlog_ls
xlscal vddl vdd 0 i_calc calc calcb hinlog_ls
xlslow vddl vdd 0 i_low low lowb hinlog_ls
xlsaz vddl vdd 0 i_az az azb hinlog_ls

* COLUMN
* The amplifier is held in auto-zero, as it is from cycle 0 to 5.
xbias vdd 0 iref nb nc pb pc hinlog_bias
xsink col nb nc 0 hinlog_sink
xcal calln calc calcb nb nc vdd 0 hinlog_cal
xcds vdd 0 col vref out az low pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_cds
xcload out 0 cap_cmim w=25.8u l=25.8u
xpix1 vdd 0 pda pdb sela selb low low col calln hinlog_pix2
xpix2 vdd 0 pdc pdd selc low calc low col calln hinlog_pix2
xpda pda 0 hinlog_photodiode iph=10p
xpdb pdb 0 hinlog_photodiode iph=0.5n
xpdc pdc 0 hinlog_photodiode iph=1n
xpdd pdd 0 hinlog_photodiode iph=1n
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

* WIRE LOADS (ESTIMATE)
cwire_col col 0 7f   $ 64 um of Metal2 that no pixel pair carries
cwire_calln calln 0 7f

.control
save v(pda) v(pdb) v(col) v(vbuf)
tran 1n 14.2u 0 20n
let tclk = 488.28125e-9
let ta = 1e-6 + 8*tclk
let tb = ta + 14*tclk
let ta5 = ta + 5*tclk - 1e-9
let tb1 = tb + 1e-6
let tb5 = tb + 5*tclk - 1e-9
meas tran m_pda_pre find v(pda) at=$&ta
meas tran m_pda_az find v(pda) at=$&ta5
meas tran m_pdb_pre find v(pdb) at=$&tb
meas tran m_pdb_1u find v(pdb) at=$&tb1
meas tran m_pdb_az find v(pdb) at=$&tb5
echo "pda_pre = $&m_pda_pre"
echo "pda_az = $&m_pda_az"
echo "pdb_pre = $&m_pdb_pre"
echo "pdb_1u = $&m_pdb_1u"
echo "pdb_az = $&m_pdb_az"
.endc
.end
