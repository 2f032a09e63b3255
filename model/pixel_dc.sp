hinlog model block: selected pixel at DC, signal and calibration levels
.include header.spice
.include cells.spice
.include benches/photodiode.inc

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
iref vdd iref 1u
.nodeset v(iref)=0.9   $ start of the operating point (doc/notes/hinlog_bias.md)

* CONTROLS
vhigh a_high 0 {vddl}
vlow a_low 0 0
xbufhigh i_high a_high vbuf 0 sg13g2_buf_1
xbuflow i_low a_low vbuf 0 sg13g2_buf_1
xlshigh vddl vdd 0 i_high on onb hinlog_ls
xlslow vddl vdd 0 i_low off offb hinlog_ls
xbias vdd 0 iref nb nc pb pc hinlog_bias

* SIGNAL LEVEL
* Pixel a is selected, its calibration switch open, the idle cal source on its keeper.
xpix vdd 0 pda pdb on off off off col calln hinlog_pix2
xsink col nb nc 0 hinlog_sink
xcal calln off offb nb nc vdd 0 hinlog_cal
xpdb pdb 0 hinlog_photodiode iph=1n
blight pda 0 i=pow(10, v(decade))
iprobe 0 pda dc 0 ac 1

* CALIBRATION LEVEL
* The same, with the switch closed and the cal source enabled. vcalmeas reads the
* current that the pixel gives to the source.
xpixc vdd 0 pdc pdd on off on off colc calnc hinlog_pix2
xsinkc colc nb nc 0 hinlog_sink
vcalmeas calnc calnc_src 0
xcalc calnc_src on onb nb nc vdd 0 hinlog_cal
xpdd pdd 0 hinlog_photodiode iph=1n
blightc pdc 0 i=pow(10, v(decade))

* PHOTODIODE BIAS
* Both photodiode models carry the dark current; the light is the swept part.
xpda pda 0 hinlog_photodiode iph=0
xpdc pdc 0 hinlog_photodiode iph=0
vdecade decade 0 -11

.control
save v(decade) v(pda) v(col) v(pdc) v(colc) i(vcalmeas)
dc vdecade -11.5 -6.9 0.1
wrdata pixel_dc.txt v(pda) v(col) v(pdc) v(colc) i(vcalmeas)

* pd node capacitance at 10 pA, selected
alter vdecade dc = -11
save v(pda)
ac lin 1 1meg 1meg
let cpd_ff = 1e15/(2*pi*1e6*abs(v(pda)))
echo "cpd_ff = $&cpd_ff"
.endc
.end
