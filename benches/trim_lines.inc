* STATIC TRIM LINES
* The trim lines at vdd level for the unit code trim_code, as the shifters hold them
* through a frame. Code 50 is the signed-off gain, and the sequencer clamps to 29 to 63.
.param trim_code=50
.include benches/trim_bit.inc
vtrim_line0 trim0 0 {vdd*trim_bit(trim_code, 0)}
vtrim_line1 trim1 0 {vdd*trim_bit(trim_code, 1)}
vtrim_line2 trim2 0 {vdd*trim_bit(trim_code, 2)}
vtrim_line3 trim3 0 {vdd*trim_bit(trim_code, 3)}
vtrim_line4 trim4 0 {vdd*trim_bit(trim_code, 4)}
vtrim_line5 trim5 0 {vdd*trim_bit(trim_code, 5)}
vtrim_line0_bar trim0_bar 0 {vdd*(1 - trim_bit(trim_code, 0))}
vtrim_line1_bar trim1_bar 0 {vdd*(1 - trim_bit(trim_code, 1))}
vtrim_line2_bar trim2_bar 0 {vdd*(1 - trim_bit(trim_code, 2))}
vtrim_line3_bar trim3_bar 0 {vdd*(1 - trim_bit(trim_code, 3))}
vtrim_line4_bar trim4_bar 0 {vdd*(1 - trim_bit(trim_code, 4))}
vtrim_line5_bar trim5_bar 0 {vdd*(1 - trim_bit(trim_code, 5))}
