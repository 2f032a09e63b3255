hinlog noise: pixel at 10 pA, column and amplifier in the two sampled states, from .noise
.include benches/photodiode.inc
.include ip/hinlog_cds.sp
.include benches/trim_lines.inc

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k
xbias vdd 0 iref nb nc pb pc hinlog_bias

* HELD CONTROLS
vsel_ctl sel_ctl 0 {vddl} ac 1
vcal_ctl cal_ctl 0 0
vaz_ctl az_ctl 0 {vddl}
vamp_ctl amp_ctl 0 0
voff_ctl off_ctl 0 0
xbsel sel_in sel_ctl vbuf 0 sg13g2_buf_1
xbcal cal_in cal_ctl vbuf 0 sg13g2_buf_1
xbaz az_in az_ctl vbuf 0 sg13g2_buf_1
xbamp amp_in amp_ctl vbuf 0 sg13g2_buf_1
xboff off_in off_ctl vbuf 0 sg13g2_buf_1
xlsel vddl vdd 0 sel_in sel selb_unused hinlog_ls
xlcal vddl vdd 0 cal_in cal calb hinlog_ls
xlaz vddl vdd 0 az_in az azb hinlog_ls
xlamp vddl vdd 0 amp_in amp ampb hinlog_ls
xloff vddl vdd 0 off_in off off_unused hinlog_ls

* PIXEL, COLUMN AND AMPLIFIER
xpd pd 0 hinlog_photodiode iph=10p
xpdb pdb 0 hinlog_photodiode iph=1n
xpix vdd 0 pd pdb sel off cal off col calln hinlog_pix2
xsink col nb nc 0 hinlog_sink
xcal calln cal calb nb nc vdd 0 hinlog_cal
xcds vdd 0 col vref out az amp pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_cds
xcload out 0 cap_cmim w=25.8u l=25.8u
* In the amplify state inm has no DC path; 1 Gohm, kept silent, stands for
* the charge that holds it so that .noise has an operating point.
rhold xcds.inm out 1g noisy=0

* OTHER PIXEL PAIRS
xpix1 vdd 0 pd2 pd3 off off off off col calln hinlog_pix2
xpix2 vdd 0 pd4 pd5 off off off off col calln hinlog_pix2
xpix3 vdd 0 pd6 pd7 off off off off col calln hinlog_pix2
xpix4 vdd 0 pd8 pd9 off off off off col calln hinlog_pix2
xpix5 vdd 0 pd10 pd11 off off off off col calln hinlog_pix2
xpix6 vdd 0 pd12 pd13 off off off off col calln hinlog_pix2
xpix7 vdd 0 pd14 pd15 off off off off col calln hinlog_pix2
xpix8 vdd 0 pd16 pd17 off off off off col calln hinlog_pix2
xpix9 vdd 0 pd18 pd19 off off off off col calln hinlog_pix2
xpix10 vdd 0 pd20 pd21 off off off off col calln hinlog_pix2
xpix11 vdd 0 pd22 pd23 off off off off col calln hinlog_pix2
xpix12 vdd 0 pd24 pd25 off off off off col calln hinlog_pix2
xpix13 vdd 0 pd26 pd27 off off off off col calln hinlog_pix2
xpix14 vdd 0 pd28 pd29 off off off off col calln hinlog_pix2
xpix15 vdd 0 pd30 pd31 off off off off col calln hinlog_pix2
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

* WIRE LOADS (ESTIMATE)
cwire_col col 0 7f   $ 64 um of Metal2 that no pixel pair carries
cwire_calln calln 0 7f

* SAMPLED CHARGE AT OUT
* The charge frozen on inm when auto-zero ends goes onto Cf in the amplify state,
* so out moves by Q/Cf at any code. Weights are in units over the 122 of Cf, and
* every trim bit is taken at its own plate, which follows col or vref by its code.
* Cf's own share (inm against f, which s2 holds on vref) is kT/C that v(col, inm)
* left out. At code 50 the col side alone came within 4% of the old v(col, inm)
* (tt, schematic and extracted, commit 88a732c).
bsample sample 0 v = (72*v(xcds.inm, col) + 122*v(xcds.inm, xcds.xsc.f) +
+ v(xcds.inm, xcds.xsc.plate0) + 2*v(xcds.inm, xcds.xsc.plate1) + 4*v(xcds.inm, xcds.xsc.plate2) +
+ 8*v(xcds.inm, xcds.xsc.plate3) + 16*v(xcds.inm, xcds.xsc.plate4) + 32*v(xcds.inm, xcds.xsc.plate5))/122

.control
* SIGNAL SAMPLE: auto-zero on the 10 pA level
noise v(sample) vsel_ctl dec 10 1 1g
let sample_v = onoise_total
set sample_total = $&sample_v

* CALIBRATION SAMPLE: amplify, with 100 nA in the pixel, seen at out
alter vaz_ctl dc = 0
alter vamp_ctl dc = 1.2
alter vcal_ctl dc = 1.2
noise v(out) vsel_ctl dec 10 1 1g
let hold_v = onoise_total
let sample_v = $sample_total
let out_mv_rms = 1e3*sqrt(sample_v^2 + hold_v^2)
let sample_mv_rms = 1e3*sample_v
let hold_mv_rms = 1e3*hold_v
echo "sample_mv_rms = $&sample_mv_rms"
echo "hold_mv_rms = $&hold_mv_rms"
echo "out_mv_rms = $&out_mv_rms"
.endc
.end
