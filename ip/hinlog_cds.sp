.subckt hinlog_cds vdd gnd col vref out az amp pb pc nb nc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
xnov vdd gnd az amp az_switch amp_switch hinlog_nov
xota vdd gnd vref inm out pb pc nb nc hinlog_ota
xsc col inm out vref az_switch amp_switch gnd vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_sc
.ends
