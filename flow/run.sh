#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

build=build/flow
results=$build/results/ihp-sg13g2/hinlog_seq/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
figures=$build/figures.txt
# yosys-abc can hang where TMPDIR is long
export TMPDIR=/tmp

# STOCK FLOW
rm -rf "$build"/{logs,objects,reports,results}/ihp-sg13g2/hinlog_seq "$build"/gate "$build"/figures
mkdir -p "$build"/figures
if ! make -f "$FLOW_HOME"/Makefile DESIGN_CONFIG=flow/config.mk finish > "$build"/flow.log 2>&1; then
    tail -n 30 "$build"/flow.log >&2
    echo "flow failed, see $build/flow.log" >&2
    exit 1
fi

# ROUTING VIOLATIONS
python3 - "$build"/logs/ihp-sg13g2/hinlog_seq/base/5_2_route.json > "$figures" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PYTHON

# GATE-LEVEL SIMULATION
make -s -f flow/flow.mk gate-figures GATE_SCOPE=hinlog_seq_tb.dut >> "$figures"
make -s -f flow/flow.mk gate-model-figures >> "$figures"

# TIMING, POWER AND AREA
# One openroad session for each corner, so that only its own Liberty is loaded.
for corner in slow:slow_1p08V_125C fast:fast_1p32V_m40C typ:typ_1p20V_25C; do
    SEQ_CORNER=${corner%%:*} \
    SEQ_LIB=$liberty/sg13g2_stdcell_${corner#*:}.lib \
    SEQ_ODB=$results/6_final.odb \
    SEQ_SPEF=$results/6_final.spef \
    SEQ_SDC=flow/constraint.sdc \
    SEQ_REPORTS=$build/figures \
    SEQ_VCD=$build/gate/hinlog_seq_tb_6_final.vcd \
    SEQ_VCD_SCOPE=hinlog_seq_tb/dut \
        openroad -no_init -no_splash -exit flow/figures.tcl > "$build/figures/${corner%%:*}.log" 2>&1 \
        || { cat "$build/figures/${corner%%:*}.log" >&2; exit 1; }
    grep -E '^[a-z_0-9]+ = ' "$build/figures/${corner%%:*}.log" >> "$figures"
done

# CHECK AND PRINT
status=0
for name in route_violations gate_schedule_errors gate_unknown_outputs gate_errors \
            gate_trim_reset_errors gate_trim_capture_errors gate_trim_midframe_errors \
            gate_trim_skew_errors gate_trim_clamp_errors \
            setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
            power_uw area_um2 cells; do
    if ! grep -qE "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures"; then
        echo "no figure $name" >&2
        status=1
    fi
done
cat "$figures"
exit $status
