.subckt hinlog_cds vdd gnd col vref out az azb amp ampb pb pc nb nc
xota vdd gnd vref inm out pb pc nb nc hinlog_ota
xsc col inm out vref az amp gnd hinlog_sc
.ends
