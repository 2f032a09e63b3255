* TRIM LINES THROUGH SHIFTERS
* Static 1.2 V levels for the unit code trim_code pass a kit buffer on vbuf and a
* hinlog_ls each, as in the drive. Code 50 is the signed-off gain.
.param trim_code=50
.include benches/trim_bit.inc
vtrim_level0 a_trim0 0 {vddl*trim_bit(trim_code, 0)}
vtrim_level1 a_trim1 0 {vddl*trim_bit(trim_code, 1)}
vtrim_level2 a_trim2 0 {vddl*trim_bit(trim_code, 2)}
vtrim_level3 a_trim3 0 {vddl*trim_bit(trim_code, 3)}
vtrim_level4 a_trim4 0 {vddl*trim_bit(trim_code, 4)}
vtrim_level5 a_trim5 0 {vddl*trim_bit(trim_code, 5)}
xbtrim0 i_trim0 a_trim0 vbuf 0 sg13g2_buf_1
xbtrim1 i_trim1 a_trim1 vbuf 0 sg13g2_buf_1
xbtrim2 i_trim2 a_trim2 vbuf 0 sg13g2_buf_1
xbtrim3 i_trim3 a_trim3 vbuf 0 sg13g2_buf_1
xbtrim4 i_trim4 a_trim4 vbuf 0 sg13g2_buf_1
xbtrim5 i_trim5 a_trim5 vbuf 0 sg13g2_buf_1
xltrim0 vddl vdd 0 i_trim0 trim0 trim0_bar hinlog_ls
xltrim1 vddl vdd 0 i_trim1 trim1 trim1_bar hinlog_ls
xltrim2 vddl vdd 0 i_trim2 trim2 trim2_bar hinlog_ls
xltrim3 vddl vdd 0 i_trim3 trim3 trim3_bar hinlog_ls
xltrim4 vddl vdd 0 i_trim4 trim4 trim4_bar hinlog_ls
xltrim5 vddl vdd 0 i_trim5 trim5 trim5_bar hinlog_ls
