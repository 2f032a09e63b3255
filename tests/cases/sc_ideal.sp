.subckt hinlog_sc col inm out vref az amp gnd vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
* ideal units of 2 fF and ideal switches, so gain is (72 + code) / 122 exactly
cf inm f 244f
cin inm col 144f
ct0 inm plate0 2f
ct1 inm plate1 4f
ct2 inm plate2 8f
ct3 inm plate3 16f
ct4 inm plate4 32f
ct5 inm plate5 64f
xst0 plate0 col trim0 gnd ideal_switch
xst1 plate1 col trim1 gnd ideal_switch
xst2 plate2 col trim2 gnd ideal_switch
xst3 plate3 col trim3 gnd ideal_switch
xst4 plate4 col trim4 gnd ideal_switch
xst5 plate5 col trim5 gnd ideal_switch
xsr0 plate0 vref trim0_bar gnd ideal_switch
xsr1 plate1 vref trim1_bar gnd ideal_switch
xsr2 plate2 vref trim2_bar gnd ideal_switch
xsr3 plate3 vref trim3_bar gnd ideal_switch
xsr4 plate4 vref trim4_bar gnd ideal_switch
xsr5 plate5 vref trim5_bar gnd ideal_switch
xs1 out inm az gnd ideal_switch
xs2 f vref az gnd ideal_switch
xs3 f out amp gnd ideal_switch
.ends

* The sw model stays open in an AC analysis, so a switch is a conductance set by its gate.
.subckt ideal_switch a b gate gnd
bswitch a b i = v(a, b)*(v(gate, gnd) > 1.65 ? 1 : 1e-12)
.ends
