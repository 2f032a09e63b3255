.subckt hinlog_col vdd gnd iref vref out col
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ cal16 cal17 cal18 cal19 cal20 cal21 cal22 cal23 cal24 cal25 cal26 cal27 cal28 cal29 cal30 cal31
+ az amp calen calenb
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar

* PIXEL PAIRS
xpix0 vdd gnd pd0 pd1 sel0 sel1 cal0 cal1 col calln hinlog_pix2
xpix1 vdd gnd pd2 pd3 sel2 sel3 cal2 cal3 col calln hinlog_pix2
xpix2 vdd gnd pd4 pd5 sel4 sel5 cal4 cal5 col calln hinlog_pix2
xpix3 vdd gnd pd6 pd7 sel6 sel7 cal6 cal7 col calln hinlog_pix2
xpix4 vdd gnd pd8 pd9 sel8 sel9 cal8 cal9 col calln hinlog_pix2
xpix5 vdd gnd pd10 pd11 sel10 sel11 cal10 cal11 col calln hinlog_pix2
xpix6 vdd gnd pd12 pd13 sel12 sel13 cal12 cal13 col calln hinlog_pix2
xpix7 vdd gnd pd14 pd15 sel14 sel15 cal14 cal15 col calln hinlog_pix2
xpix8 vdd gnd pd16 pd17 sel16 sel17 cal16 cal17 col calln hinlog_pix2
xpix9 vdd gnd pd18 pd19 sel18 sel19 cal18 cal19 col calln hinlog_pix2
xpix10 vdd gnd pd20 pd21 sel20 sel21 cal20 cal21 col calln hinlog_pix2
xpix11 vdd gnd pd22 pd23 sel22 sel23 cal22 cal23 col calln hinlog_pix2
xpix12 vdd gnd pd24 pd25 sel24 sel25 cal24 cal25 col calln hinlog_pix2
xpix13 vdd gnd pd26 pd27 sel26 sel27 cal26 cal27 col calln hinlog_pix2
xpix14 vdd gnd pd28 pd29 sel28 sel29 cal28 cal29 col calln hinlog_pix2
xpix15 vdd gnd pd30 pd31 sel30 sel31 cal30 cal31 col calln hinlog_pix2

* COLUMN LOADS AND CALIBRATION
xsink col nb nc gnd hinlog_sink
xcal calln calen calenb nb nc vdd gnd hinlog_cal
xbias vdd gnd iref nb nc pb pc hinlog_bias

* AMPLIFIER
xcds vdd gnd col vref out az amp pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_cds

* WIRE LOADS (ESTIMATES)
* The 16 pixel pairs stack 256 um of each column line and carry it in their
* extraction (about 2.1 fF on col and 6.2 fF on calln a pair). Only the 64 um
* run from the last pair past the sink and the cal source to Cin is estimated,
* as Metal2 at about 0.11 fF/um. The bias lines carry no signal.
cwire_col col gnd 7f
cwire_calln calln gnd 7f
.ends hinlog_col
