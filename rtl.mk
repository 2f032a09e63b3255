RTL_BUILD := build/rtl
SEQ_SOURCES := rtl/hinlog_seq.sv
SEQ_BENCH := tests/seq/hinlog_seq_tb.sv
SEQ_MODEL_BENCH := tests/seq/hinlog_seq_model_tb.sv

.PHONY: rtl seq-test seq-figures

rtl: $(RTL_BUILD)/hinlog_seq.so

# the whole-column benches load this Verilator model through d_cosim; vlnggen names the
# library after a .v source and refuses to run beside stale headers, so it builds in a folder
# of its own
$(RTL_BUILD)/hinlog_seq.so: $(SEQ_SOURCES)
	rm -rf $(RTL_BUILD)/verilator
	mkdir -p $(RTL_BUILD)/verilator
	cp rtl/hinlog_seq.sv $(RTL_BUILD)/verilator/hinlog_seq.v
	cd $(RTL_BUILD)/verilator && ngspice vlnggen hinlog_seq.v > vlnggen.log 2>&1
	test -f $(RTL_BUILD)/verilator/hinlog_seq.so
	cp $(RTL_BUILD)/verilator/hinlog_seq.so $@

$(RTL_BUILD)/hinlog_seq_tb.vvp: $(SEQ_SOURCES) $(SEQ_BENCH)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $(SEQ_SOURCES) $(SEQ_BENCH)

$(RTL_BUILD)/hinlog_seq_model_tb.vvp: $(SEQ_SOURCES) model/hinlog_col.sv $(SEQ_MODEL_BENCH)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $(SEQ_SOURCES) model/hinlog_col.sv $(SEQ_MODEL_BENCH)

seq-test: $(RTL_BUILD)/hinlog_seq_tb.vvp $(RTL_BUILD)/hinlog_seq_model_tb.vvp
	vvp -n $(RTL_BUILD)/hinlog_seq_tb.vvp
	vvp -n $(RTL_BUILD)/hinlog_seq_model_tb.vvp

seq-figures: $(RTL_BUILD)/hinlog_seq_tb.vvp $(RTL_BUILD)/hinlog_seq_model_tb.vvp
	vvp -n $(RTL_BUILD)/hinlog_seq_tb.vvp +figures_only
	vvp -n $(RTL_BUILD)/hinlog_seq_model_tb.vvp +figures_only
