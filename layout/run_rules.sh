#!/usr/bin/env bash
# Latch-up and wide-metal spacing rules on dawva_amp

set -euo pipefail
cd "$(dirname "$0")/.."

gds=build/layout/dawva_amp.gds
echo "run_rules: measuring $gds" >&2
python3 layout/rules.py "$gds" --cell dawva_amp
