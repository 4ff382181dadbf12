#!/usr/bin/env bash
# Icarus benches of dawva_ctrl and the DAWVA model
#
# Usage from the repository root:  scripts/run_logic.sh [NETLIST]
# Without NETLIST the benches run on rtl/dawva_ctrl.sv, and the model
# rtl/dawva.sv is added to the model's bench and the reset bench. Give
# build/ctrl/dawva_ctrl.v to run the dawva_ctrl benches alone on the
# synthesised netlist instead.
# The last three lines are the figures checks, failures and unknown_outputs.

set -euo pipefail

rtl=rtl/dawva_ctrl.sv
model=rtl/dawva.sv
design=${1:-$rtl}
work=build/logic

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

# Check the tools and inputs
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in "$design" "$model" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
    tests/logic/dawva_ctrl_tb.sv tests/logic/dawva_ctrl_reset_tb.sv tests/logic/dawva_tb.sv; do
    [ -f "$file" ] || fail "missing $file (run from the repository root)"
done
mkdir -p "$work"
echo "run_logic: design $design"

# Choose the benches for the design
with_model=0
if [ "$(realpath "$design")" = "$(realpath "$rtl")" ]; then
    with_model=1
    echo "run_logic: model $model"
else
    echo "run_logic: dawva_tb runs on the RTL only, so the figures cover dawva_ctrl alone"
fi

# Compile and run one bench, leaving its log in the work folder
# Arguments after the bench's name go to iverilog ahead of the sources.
run_bench() {
    local bench=$1
    shift
    local log=$work/$bench.log
    echo "run_logic: compiling $bench"
    if ! iverilog -g2012 -I tests/logic -o "$work/$bench.vvp" "$@" "tests/logic/$bench.sv" "$design" \
        "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" >"$work/$bench.compile.log" 2>&1; then
        cat "$work/$bench.compile.log" >&2
        fail "compile of $bench failed"
    fi

    # The kit's models trigger one Icarus notice for each ifnone timing path
    local notices
    notices=$(grep -c "sorry: ifnone with an edge-sensitive path" "$work/$bench.compile.log" || true)
    grep -v "sorry: ifnone with an edge-sensitive path" "$work/$bench.compile.log" || true
    echo "run_logic: $notices ifnone notices from the kit's cell models (timing paths only)"

    echo "run_logic: running $bench"
    local status=0
    vvp -n "$work/$bench.vvp" 2>&1 | tee "$log" || status=${PIPESTATUS[0]}
    [ "$status" -eq 0 ] || fail "$bench exited with status $status"
    grep -q "^RESULT $bench " "$log" || fail "$bench did not finish"
}

# Read one figure from a bench's result line
figure() {
    local bench=$1 name=$2 value
    value=$(sed -n "s/^RESULT $bench .*\b$name=\([0-9][0-9]*\).*/\1/p" "$work/$bench.log")
    [ -n "$value" ] || fail "no $name in the result of $bench"
    echo "$value"
}

# Run the benches
run_bench dawva_ctrl_tb
if [ "$with_model" -eq 1 ]; then
    run_bench dawva_tb "$model"
    run_bench dawva_ctrl_reset_tb -DDAWVA_MODEL "$model"
else
    run_bench dawva_ctrl_reset_tb
fi

# Add up the figures
checks=$(figure dawva_ctrl_tb checks)
failures=$(figure dawva_ctrl_tb failures)
[ "$checks" -gt 0 ] || fail "dawva_ctrl_tb ran no checks"
if [ "$with_model" -eq 1 ]; then
    model_checks=$(figure dawva_tb checks)
    model_failures=$(figure dawva_tb failures)
    [ "$model_checks" -gt 0 ] || fail "dawva_tb ran no checks"
    echo "run_logic: dawva_ctrl_tb $checks checks, dawva_tb $model_checks checks"
    checks=$((checks + model_checks))
    failures=$((failures + model_failures))
fi
samples=$(figure dawva_ctrl_reset_tb checks)
unknown=$(figure dawva_ctrl_reset_tb unknown_outputs)
[ "$samples" -gt 0 ] || fail "dawva_ctrl_reset_tb sampled no outputs"
echo "run_logic: reset bench sampled the outputs $samples times"

echo "checks = $checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
