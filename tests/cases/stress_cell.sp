.subckt other a b
xm1 a b a a sg13_hv_nmos w=1u l=0.3u
.ends
.subckt stress vdd gnd in out
* a short hv device, a long hv device split over a continuation line, and a short lv device
xshort mid in gnd gnd sg13_hv_nmos w=2u l=0.45u   $ short
xlong out mid
+ vdd vdd sg13_hv_pmos w=1u l=0.6u
xlv in2 in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
