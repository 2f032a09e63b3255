* TRIM INPUTS
* A deck sets trim (signed steps, -32 to 31) and trim_load (0 or 1) by .param after including
* this file, whose defaults load nothing and so keep the signed-off gain. A load, like the
* reset, reaches the active code only at row 0 of the next frame.
.param trim=0 trim_load=0

* TRIM FROM THE TABLE
* A load takes effect a frame after reset, 1 ms into the run, so a deck that reads rows of the
* first frame at a trimmed gain sets trim_from_table=1. The shifters' inputs then take the
* table's code for the run's temperature, the code that the sequencer holds from the second
* frame on, in place of the sequencer's reset code. The sequencer's own capture is checked
* in its testbench.
.param trim_from_table=0
.include benches/trim_table.inc
.include benches/trim_bit.inc

* SWITCHING TIME POINTS
* Cycle 0 of line 0 starts on the clock edge at 6.5 clocks (CLOCK AND RESET below), and the
* sequencer's outputs move 10 ns after each edge (its d_cosim delay).
.include benches/timepoints.inc
xtimepoints hinlog_timepoints first={6.5*488.28125n + 10n} line={64*488.28125n}

.subckt hinlog_drive vdd vddl vbuf gnd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11
+ cal12 cal13 cal14 cal15 cal16 cal17 cal18 cal19 cal20 cal21 cal22 cal23
+ cal24 cal25 cal26 cal27 cal28 cal29 cal30 cal31 az azb amp ampb
+ calen calenb trim0 trim1 trim2 trim3 trim4 trim5
+ trim0_bar trim1_bar trim2_bar trim3_bar trim4_bar trim5_bar

* CLOCK AND RESET
* The clock starts low and rises at half a period, so rising edges fall at (m + 1/2) x 488.28125 ns.
* rst_n is low from the start (the sequencer takes it at the first rising edge) and is released on
* the fourth falling edge, 1953.125 ns. The synchronizer then starts row 0 on the third rising edge
* after that, so cycle 0 of line 0 of frame 0 is at t0 = 3173.828125 ns.
aclock gnd clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[2.048Meg 2.048Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
aclockb clk clkb clock_inverter
.model clock_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
* d_fdiv as a one-shot: the count starts four edges short of wrapping, and the output then stays
* high for about a million clocks (488 ms), far beyond any bench.
areset clkb rst_n reset_release
.model reset_release d_fdiv div_factor=1000000 high_cycles=999996 i_count=999997
+ rise_delay=1e-12 fall_delay=1e-12

* TRIM SOURCES
.param trim_bits={trim + 64*(trim < 0)}
vtrim_load trim_load_level gnd {trim_load}
vtrim5 trim5_level gnd {floor(trim_bits/32) - 2*floor(trim_bits/64)}
vtrim4 trim4_level gnd {floor(trim_bits/16) - 2*floor(trim_bits/32)}
vtrim3 trim3_level gnd {floor(trim_bits/8) - 2*floor(trim_bits/16)}
vtrim2 trim2_level gnd {floor(trim_bits/4) - 2*floor(trim_bits/8)}
vtrim1 trim1_level gnd {floor(trim_bits/2) - 2*floor(trim_bits/4)}
vtrim0 trim0_level gnd {trim_bits - 2*floor(trim_bits/2)}
atrim [trim_load_level trim5_level trim4_level trim3_level trim2_level trim1_level trim0_level]
+ [trim_load_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic] trim_bridge
.model trim_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12

* SEQUENCER IN VERILATOR
* The sequencer runs as a Verilator model through d_cosim. The Icarus shim reports a time
* reversal, an error that voids the run, whenever ngspice rejects an analog step that ended on a
* clock edge, which happens at cycles 6 and 7 while the amplifier settles. The Verilator shim
* evaluates on input changes only and has no such failure. vlnggen lists the ports of up to eight
* bits first and the 32-bit ones after them, each group in declaration order and every vector
* most significant bit first. The output delay is 10 ns rather than the default 1 ns because
* d_cosim shortens the delay by however far the analog step has run past the clock edge, and
* with 1 ns that left a sub-femtosecond step at the first select edge.
asequencer [clk rst_n trim_load_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic
+ trim0_logic] [az_logic amp_logic calen_logic valid_logic trim_code5 trim_code4 trim_code3
+ trim_code2 trim_code1 trim_code0 sel31_logic sel30_logic
+ sel29_logic sel28_logic sel27_logic sel26_logic sel25_logic sel24_logic sel23_logic sel22_logic
+ sel21_logic sel20_logic sel19_logic sel18_logic sel17_logic sel16_logic sel15_logic sel14_logic
+ sel13_logic sel12_logic sel11_logic sel10_logic sel9_logic sel8_logic sel7_logic sel6_logic
+ sel5_logic sel4_logic sel3_logic sel2_logic sel1_logic sel0_logic cal31_logic cal30_logic
+ cal29_logic cal28_logic cal27_logic cal26_logic cal25_logic cal24_logic cal23_logic cal22_logic
+ cal21_logic cal20_logic cal19_logic cal18_logic cal17_logic cal16_logic cal15_logic cal14_logic
+ cal13_logic cal12_logic cal11_logic cal10_logic cal9_logic cal8_logic cal7_logic cal6_logic
+ cal5_logic cal4_logic cal3_logic cal2_logic cal1_logic cal0_logic] sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/hinlog_seq.so" delay=10n

* RESET STATE AT TIME ZERO
* The sequencer's registers take rst_n only at the first clock edge, so until then az
* would read low and the operating point would start with the amplifier's loop open.
* az is ORed with the inverted rst_n, which is what the sequencer itself drives while
* rst_n is low.
areset_inverter rst_n rst_bar clock_inverter
aaz_held [az_logic rst_bar] az_held reset_or
.model reset_or d_or rise_delay=1e-12 fall_delay=1e-12

* The trim code reads 0 until that edge too, and would then step to the reset code, unit
* code 50 (110010), switching 50 units' plates on an edge that no time point marks. Each
* line is held at its bit of the reset code while rst_n is low.
atrim_held5 [trim_code5 rst_bar] trim_held5 reset_or
atrim_held4 [trim_code4 rst_bar] trim_held4 reset_or
atrim_held3 [trim_code3 rst_n] trim_held3 reset_and
atrim_held2 [trim_code2 rst_n] trim_held2 reset_and
atrim_held1 [trim_code1 rst_bar] trim_held1 reset_or
atrim_held0 [trim_code0 rst_n] trim_held0 reset_and
.model reset_and d_and rise_delay=1e-12 fall_delay=1e-12

* BRIDGES TO 1.2 V
abridge [sel0_logic sel1_logic sel2_logic sel3_logic sel4_logic sel5_logic sel6_logic sel7_logic
+ sel8_logic sel9_logic sel10_logic sel11_logic sel12_logic sel13_logic sel14_logic sel15_logic
+ sel16_logic sel17_logic sel18_logic sel19_logic sel20_logic sel21_logic sel22_logic sel23_logic
+ sel24_logic sel25_logic sel26_logic sel27_logic sel28_logic sel29_logic sel30_logic sel31_logic
+ cal0_logic cal1_logic cal2_logic cal3_logic cal4_logic cal5_logic cal6_logic cal7_logic
+ cal8_logic cal9_logic cal10_logic cal11_logic cal12_logic cal13_logic cal14_logic cal15_logic
+ cal16_logic cal17_logic cal18_logic cal19_logic cal20_logic cal21_logic cal22_logic cal23_logic
+ cal24_logic cal25_logic cal26_logic cal27_logic cal28_logic cal29_logic cal30_logic cal31_logic
+ az_held amp_logic calen_logic valid_logic]
+ [sel0_bridge sel1_bridge sel2_bridge sel3_bridge sel4_bridge sel5_bridge sel6_bridge sel7_bridge
+ sel8_bridge sel9_bridge sel10_bridge sel11_bridge sel12_bridge sel13_bridge sel14_bridge sel15_bridge
+ sel16_bridge sel17_bridge sel18_bridge sel19_bridge sel20_bridge sel21_bridge sel22_bridge sel23_bridge
+ sel24_bridge sel25_bridge sel26_bridge sel27_bridge sel28_bridge sel29_bridge sel30_bridge sel31_bridge
+ cal0_bridge cal1_bridge cal2_bridge cal3_bridge cal4_bridge cal5_bridge cal6_bridge cal7_bridge
+ cal8_bridge cal9_bridge cal10_bridge cal11_bridge cal12_bridge cal13_bridge cal14_bridge cal15_bridge
+ cal16_bridge cal17_bridge cal18_bridge cal19_bridge cal20_bridge cal21_bridge cal22_bridge cal23_bridge
+ cal24_bridge cal25_bridge cal26_bridge cal27_bridge cal28_bridge cal29_bridge cal30_bridge cal31_bridge
+ az_bridge amp_bridge calen_bridge valid] bridge
.model bridge dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

* KIT BUFFERS ON VBUF
xbuffer_sel0 sel0_buffer sel0_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel1 sel1_buffer sel1_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel2 sel2_buffer sel2_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel3 sel3_buffer sel3_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel4 sel4_buffer sel4_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel5 sel5_buffer sel5_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel6 sel6_buffer sel6_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel7 sel7_buffer sel7_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel8 sel8_buffer sel8_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel9 sel9_buffer sel9_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel10 sel10_buffer sel10_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel11 sel11_buffer sel11_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel12 sel12_buffer sel12_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel13 sel13_buffer sel13_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel14 sel14_buffer sel14_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel15 sel15_buffer sel15_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel16 sel16_buffer sel16_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel17 sel17_buffer sel17_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel18 sel18_buffer sel18_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel19 sel19_buffer sel19_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel20 sel20_buffer sel20_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel21 sel21_buffer sel21_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel22 sel22_buffer sel22_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel23 sel23_buffer sel23_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel24 sel24_buffer sel24_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel25 sel25_buffer sel25_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel26 sel26_buffer sel26_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel27 sel27_buffer sel27_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel28 sel28_buffer sel28_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel29 sel29_buffer sel29_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel30 sel30_buffer sel30_bridge vbuf gnd sg13g2_buf_1
xbuffer_sel31 sel31_buffer sel31_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal0 cal0_buffer cal0_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal1 cal1_buffer cal1_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal2 cal2_buffer cal2_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal3 cal3_buffer cal3_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal4 cal4_buffer cal4_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal5 cal5_buffer cal5_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal6 cal6_buffer cal6_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal7 cal7_buffer cal7_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal8 cal8_buffer cal8_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal9 cal9_buffer cal9_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal10 cal10_buffer cal10_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal11 cal11_buffer cal11_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal12 cal12_buffer cal12_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal13 cal13_buffer cal13_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal14 cal14_buffer cal14_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal15 cal15_buffer cal15_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal16 cal16_buffer cal16_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal17 cal17_buffer cal17_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal18 cal18_buffer cal18_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal19 cal19_buffer cal19_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal20 cal20_buffer cal20_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal21 cal21_buffer cal21_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal22 cal22_buffer cal22_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal23 cal23_buffer cal23_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal24 cal24_buffer cal24_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal25 cal25_buffer cal25_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal26 cal26_buffer cal26_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal27 cal27_buffer cal27_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal28 cal28_buffer cal28_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal29 cal29_buffer cal29_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal30 cal30_buffer cal30_bridge vbuf gnd sg13g2_buf_1
xbuffer_cal31 cal31_buffer cal31_bridge vbuf gnd sg13g2_buf_1
xbuffer_az az_buffer az_bridge vbuf gnd sg13g2_buf_1
xbuffer_amp amp_buffer amp_bridge vbuf gnd sg13g2_buf_1
xbuffer_calen calen_buffer calen_bridge vbuf gnd sg13g2_buf_1

* LEVEL SHIFTERS
xshift_sel0 vddl vdd gnd sel0_buffer sel0 sel0_bar hinlog_ls
xshift_sel1 vddl vdd gnd sel1_buffer sel1 sel1_bar hinlog_ls
xshift_sel2 vddl vdd gnd sel2_buffer sel2 sel2_bar hinlog_ls
xshift_sel3 vddl vdd gnd sel3_buffer sel3 sel3_bar hinlog_ls
xshift_sel4 vddl vdd gnd sel4_buffer sel4 sel4_bar hinlog_ls
xshift_sel5 vddl vdd gnd sel5_buffer sel5 sel5_bar hinlog_ls
xshift_sel6 vddl vdd gnd sel6_buffer sel6 sel6_bar hinlog_ls
xshift_sel7 vddl vdd gnd sel7_buffer sel7 sel7_bar hinlog_ls
xshift_sel8 vddl vdd gnd sel8_buffer sel8 sel8_bar hinlog_ls
xshift_sel9 vddl vdd gnd sel9_buffer sel9 sel9_bar hinlog_ls
xshift_sel10 vddl vdd gnd sel10_buffer sel10 sel10_bar hinlog_ls
xshift_sel11 vddl vdd gnd sel11_buffer sel11 sel11_bar hinlog_ls
xshift_sel12 vddl vdd gnd sel12_buffer sel12 sel12_bar hinlog_ls
xshift_sel13 vddl vdd gnd sel13_buffer sel13 sel13_bar hinlog_ls
xshift_sel14 vddl vdd gnd sel14_buffer sel14 sel14_bar hinlog_ls
xshift_sel15 vddl vdd gnd sel15_buffer sel15 sel15_bar hinlog_ls
xshift_sel16 vddl vdd gnd sel16_buffer sel16 sel16_bar hinlog_ls
xshift_sel17 vddl vdd gnd sel17_buffer sel17 sel17_bar hinlog_ls
xshift_sel18 vddl vdd gnd sel18_buffer sel18 sel18_bar hinlog_ls
xshift_sel19 vddl vdd gnd sel19_buffer sel19 sel19_bar hinlog_ls
xshift_sel20 vddl vdd gnd sel20_buffer sel20 sel20_bar hinlog_ls
xshift_sel21 vddl vdd gnd sel21_buffer sel21 sel21_bar hinlog_ls
xshift_sel22 vddl vdd gnd sel22_buffer sel22 sel22_bar hinlog_ls
xshift_sel23 vddl vdd gnd sel23_buffer sel23 sel23_bar hinlog_ls
xshift_sel24 vddl vdd gnd sel24_buffer sel24 sel24_bar hinlog_ls
xshift_sel25 vddl vdd gnd sel25_buffer sel25 sel25_bar hinlog_ls
xshift_sel26 vddl vdd gnd sel26_buffer sel26 sel26_bar hinlog_ls
xshift_sel27 vddl vdd gnd sel27_buffer sel27 sel27_bar hinlog_ls
xshift_sel28 vddl vdd gnd sel28_buffer sel28 sel28_bar hinlog_ls
xshift_sel29 vddl vdd gnd sel29_buffer sel29 sel29_bar hinlog_ls
xshift_sel30 vddl vdd gnd sel30_buffer sel30 sel30_bar hinlog_ls
xshift_sel31 vddl vdd gnd sel31_buffer sel31 sel31_bar hinlog_ls
xshift_cal0 vddl vdd gnd cal0_buffer cal0 cal0_bar hinlog_ls
xshift_cal1 vddl vdd gnd cal1_buffer cal1 cal1_bar hinlog_ls
xshift_cal2 vddl vdd gnd cal2_buffer cal2 cal2_bar hinlog_ls
xshift_cal3 vddl vdd gnd cal3_buffer cal3 cal3_bar hinlog_ls
xshift_cal4 vddl vdd gnd cal4_buffer cal4 cal4_bar hinlog_ls
xshift_cal5 vddl vdd gnd cal5_buffer cal5 cal5_bar hinlog_ls
xshift_cal6 vddl vdd gnd cal6_buffer cal6 cal6_bar hinlog_ls
xshift_cal7 vddl vdd gnd cal7_buffer cal7 cal7_bar hinlog_ls
xshift_cal8 vddl vdd gnd cal8_buffer cal8 cal8_bar hinlog_ls
xshift_cal9 vddl vdd gnd cal9_buffer cal9 cal9_bar hinlog_ls
xshift_cal10 vddl vdd gnd cal10_buffer cal10 cal10_bar hinlog_ls
xshift_cal11 vddl vdd gnd cal11_buffer cal11 cal11_bar hinlog_ls
xshift_cal12 vddl vdd gnd cal12_buffer cal12 cal12_bar hinlog_ls
xshift_cal13 vddl vdd gnd cal13_buffer cal13 cal13_bar hinlog_ls
xshift_cal14 vddl vdd gnd cal14_buffer cal14 cal14_bar hinlog_ls
xshift_cal15 vddl vdd gnd cal15_buffer cal15 cal15_bar hinlog_ls
xshift_cal16 vddl vdd gnd cal16_buffer cal16 cal16_bar hinlog_ls
xshift_cal17 vddl vdd gnd cal17_buffer cal17 cal17_bar hinlog_ls
xshift_cal18 vddl vdd gnd cal18_buffer cal18 cal18_bar hinlog_ls
xshift_cal19 vddl vdd gnd cal19_buffer cal19 cal19_bar hinlog_ls
xshift_cal20 vddl vdd gnd cal20_buffer cal20 cal20_bar hinlog_ls
xshift_cal21 vddl vdd gnd cal21_buffer cal21 cal21_bar hinlog_ls
xshift_cal22 vddl vdd gnd cal22_buffer cal22 cal22_bar hinlog_ls
xshift_cal23 vddl vdd gnd cal23_buffer cal23 cal23_bar hinlog_ls
xshift_cal24 vddl vdd gnd cal24_buffer cal24 cal24_bar hinlog_ls
xshift_cal25 vddl vdd gnd cal25_buffer cal25 cal25_bar hinlog_ls
xshift_cal26 vddl vdd gnd cal26_buffer cal26 cal26_bar hinlog_ls
xshift_cal27 vddl vdd gnd cal27_buffer cal27 cal27_bar hinlog_ls
xshift_cal28 vddl vdd gnd cal28_buffer cal28 cal28_bar hinlog_ls
xshift_cal29 vddl vdd gnd cal29_buffer cal29 cal29_bar hinlog_ls
xshift_cal30 vddl vdd gnd cal30_buffer cal30 cal30_bar hinlog_ls
xshift_cal31 vddl vdd gnd cal31_buffer cal31 cal31_bar hinlog_ls
xshift_az vddl vdd gnd az_buffer az azb hinlog_ls
xshift_amp vddl vdd gnd amp_buffer amp ampb hinlog_ls
xshift_calen vddl vdd gnd calen_buffer calen calenb hinlog_ls

* TRIM LINES
atrim_bridge [trim_held0 trim_held1 trim_held2 trim_held3 trim_held4 trim_held5]
+ [trim0_bridge trim1_bridge trim2_bridge trim3_bridge trim4_bridge trim5_bridge] bridge
btrim0 trim0_in gnd v={trim_from_table} > 0.5 ? {vddl}*trim_bit(50 + trim_table(temper), 0) : v(trim0_bridge)
btrim1 trim1_in gnd v={trim_from_table} > 0.5 ? {vddl}*trim_bit(50 + trim_table(temper), 1) : v(trim1_bridge)
btrim2 trim2_in gnd v={trim_from_table} > 0.5 ? {vddl}*trim_bit(50 + trim_table(temper), 2) : v(trim2_bridge)
btrim3 trim3_in gnd v={trim_from_table} > 0.5 ? {vddl}*trim_bit(50 + trim_table(temper), 3) : v(trim3_bridge)
btrim4 trim4_in gnd v={trim_from_table} > 0.5 ? {vddl}*trim_bit(50 + trim_table(temper), 4) : v(trim4_bridge)
btrim5 trim5_in gnd v={trim_from_table} > 0.5 ? {vddl}*trim_bit(50 + trim_table(temper), 5) : v(trim5_bridge)
xbuffer_trim0 trim0_buffer trim0_in vbuf gnd sg13g2_buf_1
xbuffer_trim1 trim1_buffer trim1_in vbuf gnd sg13g2_buf_1
xbuffer_trim2 trim2_buffer trim2_in vbuf gnd sg13g2_buf_1
xbuffer_trim3 trim3_buffer trim3_in vbuf gnd sg13g2_buf_1
xbuffer_trim4 trim4_buffer trim4_in vbuf gnd sg13g2_buf_1
xbuffer_trim5 trim5_buffer trim5_in vbuf gnd sg13g2_buf_1
xshift_trim0 vddl vdd gnd trim0_buffer trim0 trim0_bar hinlog_ls
xshift_trim1 vddl vdd gnd trim1_buffer trim1 trim1_bar hinlog_ls
xshift_trim2 vddl vdd gnd trim2_buffer trim2 trim2_bar hinlog_ls
xshift_trim3 vddl vdd gnd trim3_buffer trim3 trim3_bar hinlog_ls
xshift_trim4 vddl vdd gnd trim4_buffer trim4 trim4_bar hinlog_ls
xshift_trim5 vddl vdd gnd trim5_buffer trim5 trim5_bar hinlog_ls
.ends
