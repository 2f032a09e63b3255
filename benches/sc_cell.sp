hinlog sc_cell: gain of the switched-capacitor network, Cin over Cf, in the amplify state

* CONTROLS
* Amplify state: s3 closes f onto out, s1 and s2 are open.
vaz az_src 0 0
raz az_src az 1k
vamp amp_src 0 {vdd}
ramp amp_src amp 1k
vvref vref_src 0 1.2
rvref vref_src vref 1k

* DRIVES
vcol col_src 0 dc 0.8 ac 0
rcol col_src col 1k
vout out_src 0 dc 1.2 ac 0
rout out_src out 1k

* VIRTUAL GROUND
* inm is held at AC ground, so its current is the charge that each side moves.
vinm inm 0 dc 1.2 ac 0

vdd vdd 0 {vdd}
.include benches/trim_lines.inc
xdut col inm out vref az amp 0 vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar
+ hinlog_sc

* CODE OF THE RUN
* A source that drives nothing carries trim_code into .control.
vcode code 0 {trim_code}

.control
let code = @vcode[dc]
set code_here = "$&code"

* GAIN AT THE RUN'S CODE
alter vcol acmag=1
ac lin 1 1meg 1meg
let ccol = mag(i(vinm))/mag(v(col))
set ccol_here = "$&ccol"
alter vcol acmag=0
alter vout acmag=1
ac lin 1 1meg 1meg
let cout = mag(i(vinm))/mag(v(out))
let gain = $ccol_here/cout
let cin_ff = $ccol_here/(2*pi*1e6)*1e15
let cf_ff = cout/(2*pi*1e6)*1e15
echo "gain = $&gain"
echo "cin_ff = $&cin_ff"
echo "cf_ff = $&cf_ff"

* NEXT CODE UP
* Code 63 has no code above it, so there the step is taken from 62 and given
* relative to the gain at 62.
set gain_here = "$&gain"
if $code_here > 62.5
  let other = $code_here - 1
else
  let other = $code_here + 1
end
alterparam trim_code = $&other
reset
alter vcol acmag=1
alter vout acmag=0
ac lin 1 1meg 1meg
let ccol = mag(i(vinm))/mag(v(col))
set ccol_other = "$&ccol"
alter vcol acmag=0
alter vout acmag=1
ac lin 1 1meg 1meg
let cout = mag(i(vinm))/mag(v(out))
let gain_other = $ccol_other/cout
if $code_here > 62.5
  let step_pct = 100*($gain_here - gain_other)/gain_other
else
  let step_pct = 100*(gain_other - $gain_here)/$gain_here
end
echo "step_pct = $&step_pct"
.endc
.end
