.subckt hinlog_cds vdd gnd col vref out az amp pb pc nb nc
xnov vdd gnd az amp az_switch amp_switch hinlog_nov
xota vdd gnd vref inm out pb pc nb nc hinlog_ota
xsc col inm out vref az_switch amp_switch gnd hinlog_sc
.ends
