FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/hinlog_seq/base
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

GATE_NETLIST ?= $(FLOW_RESULTS)/6_final.v
GATE_BENCH ?= tests/seq/hinlog_seq_tb.sv
GATE_SCOPE ?=
GATE_RUN := $(FLOW_BUILD)/gate/$(basename $(notdir $(GATE_BENCH)))_$(basename $(notdir $(GATE_NETLIST)))

TRIM_FIGURES := trim_reset_errors trim_capture_errors trim_midframe_errors trim_skew_errors trim_clamp_errors

GATE_MODEL_RUN := $(FLOW_BUILD)/gate/hinlog_seq_model_tb_$(basename $(notdir $(GATE_NETLIST)))

.PHONY: flow gate-figures gate-model-figures

flow:
	flow/run.sh

# Icarus can't parse the kit's specify blocks, whose delays are all zero. They are
# dropped from a run-time copy, and each timing check's delayed signal becomes its pin.
$(FLOW_BUILD)/gate/sg13g2_stdcell.v: $(CELL_MODELS)/sg13g2_stdcell.v
	mkdir -p $(dir $@)
	sed -e '/^\s*specify\b/,/^\s*endspecify\b/d' -e 's/delayed_//g' $< > $@

$(GATE_RUN).vvp: $(FLOW_BUILD)/gate/sg13g2_stdcell.v $(GATE_NETLIST) $(GATE_BENCH) flow/gate_dump.v
	iverilog -g2012 $(if $(GATE_SCOPE),-DGATE_SCOPE=$(GATE_SCOPE)) -o $@ \
		$(CELL_MODELS)/sg13g2_udp.v $(FLOW_BUILD)/gate/sg13g2_stdcell.v $(GATE_NETLIST) $(GATE_BENCH) flow/gate_dump.v

gate-figures: $(GATE_RUN).vvp
	vvp -n $< +figures_only +vcd=$(GATE_RUN).vcd > $(GATE_RUN).log
	grep -q '^schedule_errors = [0-9]' $(GATE_RUN).log
	grep -q '^unknown_outputs = [0-9]' $(GATE_RUN).log
	for name in $(TRIM_FIGURES); do grep -q "^$$name = [0-9]" $(GATE_RUN).log || exit 1; done
	sed -n 's/^\(schedule_errors\|unknown_outputs\|trim_[a-z]*_errors\) = /gate_&/p' $(GATE_RUN).log

# the self-checking bench around the column model, on the same netlist
$(GATE_MODEL_RUN).vvp: $(FLOW_BUILD)/gate/sg13g2_stdcell.v $(GATE_NETLIST) model/hinlog_col.sv tests/seq/hinlog_seq_model_tb.sv
	iverilog -g2012 -o $@ $(CELL_MODELS)/sg13g2_udp.v $(FLOW_BUILD)/gate/sg13g2_stdcell.v $(GATE_NETLIST) \
		model/hinlog_col.sv tests/seq/hinlog_seq_model_tb.sv

gate-model-figures: $(GATE_MODEL_RUN).vvp
	vvp -n $< +figures_only > $(GATE_MODEL_RUN).log
	grep -q '^errors = [0-9]' $(GATE_MODEL_RUN).log
	sed -n 's/^errors = /gate_errors = /p' $(GATE_MODEL_RUN).log
