#!/usr/bin/env bash
# Latch-up and wide-metal spacing rules on dawva_amp

set -euo pipefail
cd "$(dirname "$0")/.."

gds=build/layout/dawva_amp.gds
netlist=${SIGNOFF_NETLIST:?run_rules needs SIGNOFF_NETLIST, the netlist of the cell it measures}

# Measure the GDS whose labels are the ports of the signed-off netlist
echo "run_rules: measuring $gds against $netlist" >&2
python3 layout/rules.py "$gds" --cell dawva_amp --netlist "$netlist"
