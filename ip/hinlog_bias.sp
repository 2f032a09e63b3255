.subckt hinlog_bias vdd gnd iref nb nc pb pc

* REFERENCE
* Low-voltage cascode diode straight from iref, so nb is one mirror away from the bench
* current. The diode is 3 x 3 units (three parallel strings of three in series), the same
* W/L as one unit at nine times the area, to keep its mismatch out of the cal current.
xrref iref nb gnd rhigh w=0.5u l=55u                      $ about 180 kohm, 1 uA through it holds the unit drain near 0.2 V
xmrefc nb iref nref gnd sg13_hv_nmos w=12u l=1u ng=3      $ three cascode units
xmref1a nref nb nref1a gnd sg13_hv_nmos w=4u l=2u
xmref1b nref1a nb nref1b gnd sg13_hv_nmos w=4u l=2u
xmref1c nref1b nb gnd gnd sg13_hv_nmos w=4u l=2u
xmref2a nref nb nref2a gnd sg13_hv_nmos w=4u l=2u
xmref2b nref2a nb nref2b gnd sg13_hv_nmos w=4u l=2u
xmref2c nref2b nb gnd gnd sg13_hv_nmos w=4u l=2u
xmref3a nref nb nref3a gnd sg13_hv_nmos w=4u l=2u
xmref3b nref3a nb nref3b gnd sg13_hv_nmos w=4u l=2u
xmref3c nref3b nb gnd gnd sg13_hv_nmos w=4u l=2u

* PMOS GATES
* 1 uA copy of iref, built exactly as the reference so that both see the same drain voltage
xmpcopyc pc iref npcopy gnd sg13_hv_nmos w=12u l=1u ng=3
xmpcopy1a npcopy nb npcopy1a gnd sg13_hv_nmos w=4u l=2u
xmpcopy1b npcopy1a nb npcopy1b gnd sg13_hv_nmos w=4u l=2u
xmpcopy1c npcopy1b nb gnd gnd sg13_hv_nmos w=4u l=2u
xmpcopy2a npcopy nb npcopy2a gnd sg13_hv_nmos w=4u l=2u
xmpcopy2b npcopy2a nb npcopy2b gnd sg13_hv_nmos w=4u l=2u
xmpcopy2c npcopy2b nb gnd gnd sg13_hv_nmos w=4u l=2u
xmpcopy3a npcopy nb npcopy3a gnd sg13_hv_nmos w=4u l=2u
xmpcopy3b npcopy3a nb npcopy3b gnd sg13_hv_nmos w=4u l=2u
xmpcopy3c npcopy3b nb gnd gnd sg13_hv_nmos w=4u l=2u
xrp pb pc gnd rhigh w=0.5u l=65u                          $ about 210 kohm, puts the unit drain about 0.2 V below vdd
xmpc pb pc npu vdd sg13_hv_pmos w=4u l=1u                 $ low-voltage cascode diode, pb on its drain
xmpu npu pb vdd vdd sg13_hv_pmos w=4u l=2u

* NMOS CASCODE GATE
xmnu nnu pb vdd vdd sg13_hv_pmos w=4u l=2u
xmnc nc pc nnu vdd sg13_hv_pmos w=4u l=1u
xmn nc nc gnd gnd sg13_hv_nmos w=1u l=4u                  $ weak diode, tracks the cascode Vgs over corners

* IREF FILTER
* The reference arrives on a line shared by a sensor's columns, and iref carries the
* gates of both cascodes, where edges that kick nb or pc arrive through the overlap
* capacitance. 1 pF stands for the line and holds iref against them. With rref and the
* diode its time constant is about 0.27 us, and a small step settles to 1% in about 1.24 us.
xcref iref gnd cap_cmim w=20u l=33u   $ 1 pF
.ends
