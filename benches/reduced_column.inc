* TIMING
* Lines are cut to 16 cycles, which keeps every event of the line schedule up
* to the held-output time at cycle 15. The decks' .control blocks repeat tclk.
.param tclk=488.28125n
.param ta=2u
.param tb={ta+16*tclk}
.param tc={tb+16*tclk}
.param tend={tc+16*tclk}
.param vb={vddl}
.param edge=1n

* SWITCHING TIME POINTS
.include benches/timepoints.inc
xtimepoints hinlog_timepoints first={ta} line={16*tclk} tclk={tclk} edge={edge}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k
xcload out 0 cap_cmim w=25.8u l=25.8u

* PHOTODIODES
xpd0 pd0 0 hinlog_photodiode iph={iph0}
xpd1 pd1 0 hinlog_photodiode iph={iph1}
xpd2 pd2 0 hinlog_photodiode iph={iph2}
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

* CONTROLS
* Each 1.2 V control passes through a kit buffer on the bench supply and a
* level shifter. Rows that are not read share one shifter held low.
vsel0 a_sel0 0 pwl(0 0 {ta} 0 {ta+edge} {vb} {tb} {vb} {tb+edge} 0)
vsel1 a_sel1 0 pwl(0 0 {tb} 0 {tb+edge} {vb} {tc} {vb} {tc+edge} 0)
vsel2 a_sel2 0 pwl(0 0 {tc} 0 {tc+edge} {vb} {tend} {vb} {tend+edge} 0)
vcal0 a_cal0 0 pwl(0 0 {ta+7*tclk} 0 {ta+7*tclk+edge} {vb} {tb} {vb} {tb+edge} 0)
vcal1 a_cal1 0 pwl(0 0 {tb+7*tclk} 0 {tb+7*tclk+edge} {vb} {tc} {vb} {tc+edge} 0)
vcal2 a_cal2 0 pwl(0 0 {tc+7*tclk} 0 {tc+7*tclk+edge} {vb} {tend} {vb} {tend+edge} 0)
vcalen a_calen 0 pwl(0 0 {ta+7*tclk} 0 {ta+7*tclk+edge} {vb} {tb} {vb} {tb+edge} 0
+ {tb+7*tclk} 0 {tb+7*tclk+edge} {vb} {tc} {vb} {tc+edge} 0
+ {tc+7*tclk} 0 {tc+7*tclk+edge} {vb} {tend} {vb} {tend+edge} 0)
vaz a_az 0 pwl(0 {vb} {ta+5*tclk} {vb} {ta+5*tclk+edge} 0
+ {tb} 0 {tb+edge} {vb} {tb+5*tclk} {vb} {tb+5*tclk+edge} 0
+ {tc} 0 {tc+edge} {vb} {tc+5*tclk} {vb} {tc+5*tclk+edge} 0
+ {tend} 0 {tend+edge} {vb})
vamp a_amp 0 pwl(0 0 {ta+5*tclk} 0 {ta+5*tclk+edge} {vb}
+ {tb} {vb} {tb+edge} 0 {tb+5*tclk} 0 {tb+5*tclk+edge} {vb}
+ {tc} {vb} {tc+edge} 0 {tc+5*tclk} 0 {tc+5*tclk+edge} {vb}
+ {tend} {vb} {tend+edge} 0)
voff a_off 0 0

xbsel0 i_sel0 a_sel0 vbuf 0 sg13g2_buf_1
xbsel1 i_sel1 a_sel1 vbuf 0 sg13g2_buf_1
xbsel2 i_sel2 a_sel2 vbuf 0 sg13g2_buf_1
xbcal0 i_cal0 a_cal0 vbuf 0 sg13g2_buf_1
xbcal1 i_cal1 a_cal1 vbuf 0 sg13g2_buf_1
xbcal2 i_cal2 a_cal2 vbuf 0 sg13g2_buf_1
xbcalen i_calen a_calen vbuf 0 sg13g2_buf_1
xbaz i_az a_az vbuf 0 sg13g2_buf_1
xbamp i_amp a_amp vbuf 0 sg13g2_buf_1
xboff i_off a_off vbuf 0 sg13g2_buf_1

xlsel0 vddl vdd 0 i_sel0 sel0 nsel0 hinlog_ls
xlsel1 vddl vdd 0 i_sel1 sel1 nsel1 hinlog_ls
xlsel2 vddl vdd 0 i_sel2 sel2 nsel2 hinlog_ls
xlcal0 vddl vdd 0 i_cal0 cal0 ncal0 hinlog_ls
xlcal1 vddl vdd 0 i_cal1 cal1 ncal1 hinlog_ls
xlcal2 vddl vdd 0 i_cal2 cal2 ncal2 hinlog_ls
xlcalen vddl vdd 0 i_calen calen calenb hinlog_ls
xlaz vddl vdd 0 i_az az azb hinlog_ls
xlamp vddl vdd 0 i_amp amp ampb hinlog_ls
xloff vddl vdd 0 i_off off noff hinlog_ls
.include benches/trim_shifters.inc

* COLUMN
xcol vdd 0 iref vref out col
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ sel0 sel1 sel2 off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ cal0 cal1 cal2 off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ az amp calen calenb
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_col
