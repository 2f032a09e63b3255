.subckt hinlog_ota vdd gnd inp inm out pb pc nb nc

* TAIL, 5 UA
xtail tail_src pb vdd vdd sg13_hv_pmos w=20u l=2u ng=5   $ five pb units
xtail_cas tail pc tail_src vdd sg13_hv_pmos w=20u l=1u ng=5   $ five pc cascode units

* INPUT PAIR
* Each device has its own n-well tied to the tail, which keeps the tail cascode
* saturated at 3.0 V with the inputs at 1.2 V.
xin_p fold_p inp tail tail sg13_hv_pmos w=24u l=0.5u ng=4   $ near weak inversion, gm 44 to 51 uS at 2.5 uA over the corners
xin_m fold_m inm tail tail sg13_hv_pmos w=24u l=0.5u ng=4
* The layout flanks the pair with two dummies tied to the tail, which LVS drops
* as shorted devices.

* FOLDING SINKS, 4 UA EACH
* The sinks carry less than the whole tail, so the slew current is 2 x 4 - 5 = 3 uA
* in both directions. A larger tail buys gm but loses that slew.
xsink_p fold_p nb gnd gnd sg13_hv_nmos w=16u l=2u ng=4   $ four nb units
xsink_m fold_m nb gnd gnd sg13_hv_nmos w=16u l=2u ng=4
xcasn_p mirror nc fold_p gnd sg13_hv_nmos w=16u l=1u ng=4   $ four nc units, so the sink stays saturated at 4 uA while slewing
xcasn_m out nc fold_m gnd sg13_hv_nmos w=16u l=1u ng=4

* CASCODE MIRROR, 1.5 UA EACH SIDE
xmir_p mid_p mirror vdd vdd sg13_hv_pmos w=8u l=2u ng=2   $ two pb-sized units, at the unit density while slewing
xmir_m mid_m mirror vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xcasp_p mirror pc mid_p vdd sg13_hv_pmos w=8u l=1u ng=2   $ two pc-sized units
xcasp_m out pc mid_m vdd sg13_hv_pmos w=8u l=1u ng=2
.ends
