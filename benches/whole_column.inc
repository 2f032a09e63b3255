* SUPPLIES AND REFERENCES
* The sequencer's buffers run on vbuf, a bench supply apart from the column's.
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
xpd3 pd3 0 hinlog_photodiode iph={iph3}
xpd4 pd4 0 hinlog_photodiode iph={iph4}
xpd5 pd5 0 hinlog_photodiode iph={iph5}
xpd6 pd6 0 hinlog_photodiode iph={iph6}
xpd7 pd7 0 hinlog_photodiode iph={iph7}
xpd8 pd8 0 hinlog_photodiode iph={iph8}
xpd9 pd9 0 hinlog_photodiode iph={iph9}
xpd10 pd10 0 hinlog_photodiode iph={iph10}
xpd11 pd11 0 hinlog_photodiode iph={iph11}
xpd12 pd12 0 hinlog_photodiode iph={iph12}
xpd13 pd13 0 hinlog_photodiode iph={iph13}
xpd14 pd14 0 hinlog_photodiode iph={iph14}
xpd15 pd15 0 hinlog_photodiode iph={iph15}
xpd16 pd16 0 hinlog_photodiode iph={iph16}
xpd17 pd17 0 hinlog_photodiode iph={iph17}
xpd18 pd18 0 hinlog_photodiode iph={iph18}
xpd19 pd19 0 hinlog_photodiode iph={iph19}
xpd20 pd20 0 hinlog_photodiode iph={iph20}
xpd21 pd21 0 hinlog_photodiode iph={iph21}
xpd22 pd22 0 hinlog_photodiode iph={iph22}
xpd23 pd23 0 hinlog_photodiode iph={iph23}
xpd24 pd24 0 hinlog_photodiode iph={iph24}
xpd25 pd25 0 hinlog_photodiode iph={iph25}
xpd26 pd26 0 hinlog_photodiode iph={iph26}
xpd27 pd27 0 hinlog_photodiode iph={iph27}
xpd28 pd28 0 hinlog_photodiode iph={iph28}
xpd29 pd29 0 hinlog_photodiode iph={iph29}
xpd30 pd30 0 hinlog_photodiode iph={iph30}
xpd31 pd31 0 hinlog_photodiode iph={iph31}

* SEQUENCER AND LEVEL SHIFTERS
xdrive vdd vddl vbuf 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ cal16 cal17 cal18 cal19 cal20 cal21 cal22 cal23 cal24 cal25 cal26 cal27 cal28 cal29 cal30 cal31
+ az azb amp ampb calen calenb
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_drive

* COLUMN
xcol vdd 0 iref vref out col
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ cal16 cal17 cal18 cal19 cal20 cal21 cal22 cal23 cal24 cal25 cal26 cal27 cal28 cal29 cal30 cal31
+ az amp calen calenb
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_col
