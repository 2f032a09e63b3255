.subckt hinlog_sc col inm out vref az amp gnd vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar

* CAPACITOR UNITS
* Every capacitor is built from one unit, the smallest that meets MIM.f (1.30 um2),
* about 2.14 fF with its edge. All top plates are on inm, so the feedback factor is
* the same at every code and only col's load moves with it. Gain is
* (72 + code) / 122, which is exactly one at code 50, the signed-off column.
* 122 units of Cf set a step of 0.82% of that gain, under 1% down to code 29.
* The 257 units put about 0.56 pF on inm, which holds the auto-zero slew just
* above 1.8 V/us at slow_cold, so Cf can be no larger.
* The layout places them common-centroid and rings them with dummy units whose
* plates are both on gnd, which LVS drops as shorted devices.

* FEEDBACK, 122 units
xcf0 inm f cap_cmim w=1.14u l=1.145u
xcf1 inm f cap_cmim w=1.14u l=1.145u
xcf2 inm f cap_cmim w=1.14u l=1.145u
xcf3 inm f cap_cmim w=1.14u l=1.145u
xcf4 inm f cap_cmim w=1.14u l=1.145u
xcf5 inm f cap_cmim w=1.14u l=1.145u
xcf6 inm f cap_cmim w=1.14u l=1.145u
xcf7 inm f cap_cmim w=1.14u l=1.145u
xcf8 inm f cap_cmim w=1.14u l=1.145u
xcf9 inm f cap_cmim w=1.14u l=1.145u
xcf10 inm f cap_cmim w=1.14u l=1.145u
xcf11 inm f cap_cmim w=1.14u l=1.145u
xcf12 inm f cap_cmim w=1.14u l=1.145u
xcf13 inm f cap_cmim w=1.14u l=1.145u
xcf14 inm f cap_cmim w=1.14u l=1.145u
xcf15 inm f cap_cmim w=1.14u l=1.145u
xcf16 inm f cap_cmim w=1.14u l=1.145u
xcf17 inm f cap_cmim w=1.14u l=1.145u
xcf18 inm f cap_cmim w=1.14u l=1.145u
xcf19 inm f cap_cmim w=1.14u l=1.145u
xcf20 inm f cap_cmim w=1.14u l=1.145u
xcf21 inm f cap_cmim w=1.14u l=1.145u
xcf22 inm f cap_cmim w=1.14u l=1.145u
xcf23 inm f cap_cmim w=1.14u l=1.145u
xcf24 inm f cap_cmim w=1.14u l=1.145u
xcf25 inm f cap_cmim w=1.14u l=1.145u
xcf26 inm f cap_cmim w=1.14u l=1.145u
xcf27 inm f cap_cmim w=1.14u l=1.145u
xcf28 inm f cap_cmim w=1.14u l=1.145u
xcf29 inm f cap_cmim w=1.14u l=1.145u
xcf30 inm f cap_cmim w=1.14u l=1.145u
xcf31 inm f cap_cmim w=1.14u l=1.145u
xcf32 inm f cap_cmim w=1.14u l=1.145u
xcf33 inm f cap_cmim w=1.14u l=1.145u
xcf34 inm f cap_cmim w=1.14u l=1.145u
xcf35 inm f cap_cmim w=1.14u l=1.145u
xcf36 inm f cap_cmim w=1.14u l=1.145u
xcf37 inm f cap_cmim w=1.14u l=1.145u
xcf38 inm f cap_cmim w=1.14u l=1.145u
xcf39 inm f cap_cmim w=1.14u l=1.145u
xcf40 inm f cap_cmim w=1.14u l=1.145u
xcf41 inm f cap_cmim w=1.14u l=1.145u
xcf42 inm f cap_cmim w=1.14u l=1.145u
xcf43 inm f cap_cmim w=1.14u l=1.145u
xcf44 inm f cap_cmim w=1.14u l=1.145u
xcf45 inm f cap_cmim w=1.14u l=1.145u
xcf46 inm f cap_cmim w=1.14u l=1.145u
xcf47 inm f cap_cmim w=1.14u l=1.145u
xcf48 inm f cap_cmim w=1.14u l=1.145u
xcf49 inm f cap_cmim w=1.14u l=1.145u
xcf50 inm f cap_cmim w=1.14u l=1.145u
xcf51 inm f cap_cmim w=1.14u l=1.145u
xcf52 inm f cap_cmim w=1.14u l=1.145u
xcf53 inm f cap_cmim w=1.14u l=1.145u
xcf54 inm f cap_cmim w=1.14u l=1.145u
xcf55 inm f cap_cmim w=1.14u l=1.145u
xcf56 inm f cap_cmim w=1.14u l=1.145u
xcf57 inm f cap_cmim w=1.14u l=1.145u
xcf58 inm f cap_cmim w=1.14u l=1.145u
xcf59 inm f cap_cmim w=1.14u l=1.145u
xcf60 inm f cap_cmim w=1.14u l=1.145u
xcf61 inm f cap_cmim w=1.14u l=1.145u
xcf62 inm f cap_cmim w=1.14u l=1.145u
xcf63 inm f cap_cmim w=1.14u l=1.145u
xcf64 inm f cap_cmim w=1.14u l=1.145u
xcf65 inm f cap_cmim w=1.14u l=1.145u
xcf66 inm f cap_cmim w=1.14u l=1.145u
xcf67 inm f cap_cmim w=1.14u l=1.145u
xcf68 inm f cap_cmim w=1.14u l=1.145u
xcf69 inm f cap_cmim w=1.14u l=1.145u
xcf70 inm f cap_cmim w=1.14u l=1.145u
xcf71 inm f cap_cmim w=1.14u l=1.145u
xcf72 inm f cap_cmim w=1.14u l=1.145u
xcf73 inm f cap_cmim w=1.14u l=1.145u
xcf74 inm f cap_cmim w=1.14u l=1.145u
xcf75 inm f cap_cmim w=1.14u l=1.145u
xcf76 inm f cap_cmim w=1.14u l=1.145u
xcf77 inm f cap_cmim w=1.14u l=1.145u
xcf78 inm f cap_cmim w=1.14u l=1.145u
xcf79 inm f cap_cmim w=1.14u l=1.145u
xcf80 inm f cap_cmim w=1.14u l=1.145u
xcf81 inm f cap_cmim w=1.14u l=1.145u
xcf82 inm f cap_cmim w=1.14u l=1.145u
xcf83 inm f cap_cmim w=1.14u l=1.145u
xcf84 inm f cap_cmim w=1.14u l=1.145u
xcf85 inm f cap_cmim w=1.14u l=1.145u
xcf86 inm f cap_cmim w=1.14u l=1.145u
xcf87 inm f cap_cmim w=1.14u l=1.145u
xcf88 inm f cap_cmim w=1.14u l=1.145u
xcf89 inm f cap_cmim w=1.14u l=1.145u
xcf90 inm f cap_cmim w=1.14u l=1.145u
xcf91 inm f cap_cmim w=1.14u l=1.145u
xcf92 inm f cap_cmim w=1.14u l=1.145u
xcf93 inm f cap_cmim w=1.14u l=1.145u
xcf94 inm f cap_cmim w=1.14u l=1.145u
xcf95 inm f cap_cmim w=1.14u l=1.145u
xcf96 inm f cap_cmim w=1.14u l=1.145u
xcf97 inm f cap_cmim w=1.14u l=1.145u
xcf98 inm f cap_cmim w=1.14u l=1.145u
xcf99 inm f cap_cmim w=1.14u l=1.145u
xcf100 inm f cap_cmim w=1.14u l=1.145u
xcf101 inm f cap_cmim w=1.14u l=1.145u
xcf102 inm f cap_cmim w=1.14u l=1.145u
xcf103 inm f cap_cmim w=1.14u l=1.145u
xcf104 inm f cap_cmim w=1.14u l=1.145u
xcf105 inm f cap_cmim w=1.14u l=1.145u
xcf106 inm f cap_cmim w=1.14u l=1.145u
xcf107 inm f cap_cmim w=1.14u l=1.145u
xcf108 inm f cap_cmim w=1.14u l=1.145u
xcf109 inm f cap_cmim w=1.14u l=1.145u
xcf110 inm f cap_cmim w=1.14u l=1.145u
xcf111 inm f cap_cmim w=1.14u l=1.145u
xcf112 inm f cap_cmim w=1.14u l=1.145u
xcf113 inm f cap_cmim w=1.14u l=1.145u
xcf114 inm f cap_cmim w=1.14u l=1.145u
xcf115 inm f cap_cmim w=1.14u l=1.145u
xcf116 inm f cap_cmim w=1.14u l=1.145u
xcf117 inm f cap_cmim w=1.14u l=1.145u
xcf118 inm f cap_cmim w=1.14u l=1.145u
xcf119 inm f cap_cmim w=1.14u l=1.145u
xcf120 inm f cap_cmim w=1.14u l=1.145u
xcf121 inm f cap_cmim w=1.14u l=1.145u

* FIXED INPUT, 72 units
xcin0 inm col cap_cmim w=1.14u l=1.145u
xcin1 inm col cap_cmim w=1.14u l=1.145u
xcin2 inm col cap_cmim w=1.14u l=1.145u
xcin3 inm col cap_cmim w=1.14u l=1.145u
xcin4 inm col cap_cmim w=1.14u l=1.145u
xcin5 inm col cap_cmim w=1.14u l=1.145u
xcin6 inm col cap_cmim w=1.14u l=1.145u
xcin7 inm col cap_cmim w=1.14u l=1.145u
xcin8 inm col cap_cmim w=1.14u l=1.145u
xcin9 inm col cap_cmim w=1.14u l=1.145u
xcin10 inm col cap_cmim w=1.14u l=1.145u
xcin11 inm col cap_cmim w=1.14u l=1.145u
xcin12 inm col cap_cmim w=1.14u l=1.145u
xcin13 inm col cap_cmim w=1.14u l=1.145u
xcin14 inm col cap_cmim w=1.14u l=1.145u
xcin15 inm col cap_cmim w=1.14u l=1.145u
xcin16 inm col cap_cmim w=1.14u l=1.145u
xcin17 inm col cap_cmim w=1.14u l=1.145u
xcin18 inm col cap_cmim w=1.14u l=1.145u
xcin19 inm col cap_cmim w=1.14u l=1.145u
xcin20 inm col cap_cmim w=1.14u l=1.145u
xcin21 inm col cap_cmim w=1.14u l=1.145u
xcin22 inm col cap_cmim w=1.14u l=1.145u
xcin23 inm col cap_cmim w=1.14u l=1.145u
xcin24 inm col cap_cmim w=1.14u l=1.145u
xcin25 inm col cap_cmim w=1.14u l=1.145u
xcin26 inm col cap_cmim w=1.14u l=1.145u
xcin27 inm col cap_cmim w=1.14u l=1.145u
xcin28 inm col cap_cmim w=1.14u l=1.145u
xcin29 inm col cap_cmim w=1.14u l=1.145u
xcin30 inm col cap_cmim w=1.14u l=1.145u
xcin31 inm col cap_cmim w=1.14u l=1.145u
xcin32 inm col cap_cmim w=1.14u l=1.145u
xcin33 inm col cap_cmim w=1.14u l=1.145u
xcin34 inm col cap_cmim w=1.14u l=1.145u
xcin35 inm col cap_cmim w=1.14u l=1.145u
xcin36 inm col cap_cmim w=1.14u l=1.145u
xcin37 inm col cap_cmim w=1.14u l=1.145u
xcin38 inm col cap_cmim w=1.14u l=1.145u
xcin39 inm col cap_cmim w=1.14u l=1.145u
xcin40 inm col cap_cmim w=1.14u l=1.145u
xcin41 inm col cap_cmim w=1.14u l=1.145u
xcin42 inm col cap_cmim w=1.14u l=1.145u
xcin43 inm col cap_cmim w=1.14u l=1.145u
xcin44 inm col cap_cmim w=1.14u l=1.145u
xcin45 inm col cap_cmim w=1.14u l=1.145u
xcin46 inm col cap_cmim w=1.14u l=1.145u
xcin47 inm col cap_cmim w=1.14u l=1.145u
xcin48 inm col cap_cmim w=1.14u l=1.145u
xcin49 inm col cap_cmim w=1.14u l=1.145u
xcin50 inm col cap_cmim w=1.14u l=1.145u
xcin51 inm col cap_cmim w=1.14u l=1.145u
xcin52 inm col cap_cmim w=1.14u l=1.145u
xcin53 inm col cap_cmim w=1.14u l=1.145u
xcin54 inm col cap_cmim w=1.14u l=1.145u
xcin55 inm col cap_cmim w=1.14u l=1.145u
xcin56 inm col cap_cmim w=1.14u l=1.145u
xcin57 inm col cap_cmim w=1.14u l=1.145u
xcin58 inm col cap_cmim w=1.14u l=1.145u
xcin59 inm col cap_cmim w=1.14u l=1.145u
xcin60 inm col cap_cmim w=1.14u l=1.145u
xcin61 inm col cap_cmim w=1.14u l=1.145u
xcin62 inm col cap_cmim w=1.14u l=1.145u
xcin63 inm col cap_cmim w=1.14u l=1.145u
xcin64 inm col cap_cmim w=1.14u l=1.145u
xcin65 inm col cap_cmim w=1.14u l=1.145u
xcin66 inm col cap_cmim w=1.14u l=1.145u
xcin67 inm col cap_cmim w=1.14u l=1.145u
xcin68 inm col cap_cmim w=1.14u l=1.145u
xcin69 inm col cap_cmim w=1.14u l=1.145u
xcin70 inm col cap_cmim w=1.14u l=1.145u
xcin71 inm col cap_cmim w=1.14u l=1.145u

* TRIM BIT 0, 1 unit
xct0_0 inm plate0 cap_cmim w=1.14u l=1.145u

* TRIM BIT 1, 2 units
xct1_0 inm plate1 cap_cmim w=1.14u l=1.145u
xct1_1 inm plate1 cap_cmim w=1.14u l=1.145u

* TRIM BIT 2, 4 units
xct2_0 inm plate2 cap_cmim w=1.14u l=1.145u
xct2_1 inm plate2 cap_cmim w=1.14u l=1.145u
xct2_2 inm plate2 cap_cmim w=1.14u l=1.145u
xct2_3 inm plate2 cap_cmim w=1.14u l=1.145u

* TRIM BIT 3, 8 units
xct3_0 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_1 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_2 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_3 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_4 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_5 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_6 inm plate3 cap_cmim w=1.14u l=1.145u
xct3_7 inm plate3 cap_cmim w=1.14u l=1.145u

* TRIM BIT 4, 16 units
xct4_0 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_1 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_2 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_3 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_4 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_5 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_6 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_7 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_8 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_9 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_10 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_11 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_12 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_13 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_14 inm plate4 cap_cmim w=1.14u l=1.145u
xct4_15 inm plate4 cap_cmim w=1.14u l=1.145u

* TRIM BIT 5, 32 units
xct5_0 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_1 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_2 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_3 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_4 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_5 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_6 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_7 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_8 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_9 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_10 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_11 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_12 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_13 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_14 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_15 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_16 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_17 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_18 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_19 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_20 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_21 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_22 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_23 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_24 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_25 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_26 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_27 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_28 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_29 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_30 inm plate5 cap_cmim w=1.14u l=1.145u
xct5_31 inm plate5 cap_cmim w=1.14u l=1.145u

* TRIM SWITCHES
* A set bit puts its plates on col through a transmission gate, since col runs
* from about 1.0 to 2.1 V. A clear bit holds them on vref. The switches are static
* within a frame, so they add no injection. Their junctions and leakage land on
* col and vref, which are driven, and never on inm. The smallest hv devices at
* L 0.6 um settle 32 units in well under a nanosecond.
xtn0 plate0 trim0 col gnd sg13_hv_nmos w=0.6u l=0.6u
xtp0 plate0 trim0_bar col vdd sg13_hv_pmos w=0.6u l=0.6u
xtr0 plate0 trim0_bar vref gnd sg13_hv_nmos w=0.6u l=0.6u
xtn1 plate1 trim1 col gnd sg13_hv_nmos w=0.6u l=0.6u
xtp1 plate1 trim1_bar col vdd sg13_hv_pmos w=0.6u l=0.6u
xtr1 plate1 trim1_bar vref gnd sg13_hv_nmos w=0.6u l=0.6u
xtn2 plate2 trim2 col gnd sg13_hv_nmos w=0.6u l=0.6u
xtp2 plate2 trim2_bar col vdd sg13_hv_pmos w=0.6u l=0.6u
xtr2 plate2 trim2_bar vref gnd sg13_hv_nmos w=0.6u l=0.6u
xtn3 plate3 trim3 col gnd sg13_hv_nmos w=0.6u l=0.6u
xtp3 plate3 trim3_bar col vdd sg13_hv_pmos w=0.6u l=0.6u
xtr3 plate3 trim3_bar vref gnd sg13_hv_nmos w=0.6u l=0.6u
xtn4 plate4 trim4 col gnd sg13_hv_nmos w=0.6u l=0.6u
xtp4 plate4 trim4_bar col vdd sg13_hv_pmos w=0.6u l=0.6u
xtr4 plate4 trim4_bar vref gnd sg13_hv_nmos w=0.6u l=0.6u
xtn5 plate5 trim5 col gnd sg13_hv_nmos w=0.6u l=0.6u
xtp5 plate5 trim5_bar col vdd sg13_hv_pmos w=0.6u l=0.6u
xtr5 plate5 trim5_bar vref gnd sg13_hv_nmos w=0.6u l=0.6u

* AUTO-ZERO SWITCHES
xs1 out az inm gnd sg13_hv_nmos w=1u l=0.6u   $ gate sees vdd, so l of 0.6 um
xs2 f az vref gnd sg13_hv_nmos w=1u l=0.6u

* AMPLIFY SWITCH
xs3 f amp out gnd sg13_hv_nmos w=1u l=0.6u

* DUMMY FOR S1
* The dummy is gated by amp, not azb. The level shifter raises azb before az
* falls, so a dummy on azb takes most of its charge from the closed loop and
* cancels only part of the injection. Amp rises after the non-overlap gap, when
* inm is isolated. S1 opens with out on its other side, so less than half of its
* channel goes to inm, and a half-size dummy over-compensates.
* The width is set between the two netlists that bound silicon. The schematic
* keeps the kit model's full gate overlap and fringe (pre_layout=1) and reads
* the held output high, the extraction drops them and reads it low. At 0.45 um
* the worst of each at the three corners is about as far from zero (2.4 mV
* schematic at tt, -1.9 mV extracted at fast_hot).
xs1_dummy inm amp inm gnd sg13_hv_nmos w=0.45u l=0.6u   $ centred between schematic and extraction
* Node f needs no dummy, because the result is the charge held on inm and f is
* driven again by out before it is read.
.ends
