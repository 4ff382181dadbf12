# DAWVA build and checks

PYTHON ?= python3
CONFIG := signoff/dawva.toml
CTRL := build/ctrl/dawva_ctrl.sp
J ?= 4

.PHONY: all ctrl logic test pytest signoff mismatch-breakdown wakeup-mismatch clean

# Run the whole macro at typical
all: $(CTRL)
	signoff sim $(CONFIG) system --corner tt

# Synthesise the sequencer into kit cells
ctrl: $(CTRL)

$(CTRL): rtl/dawva_ctrl.sv scripts/synth_ctrl.tcl scripts/netlist_to_spice.py
	yosys -q -c scripts/synth_ctrl.tcl

# Run the sequencer's Icarus benches
logic:
	bash scripts/run_logic.sh

# Run the tests and the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(CTRL)
	@echo "signoff/pending lists what is still open:"
	@cat signoff/pending
	signoff run $(CONFIG)

# Break the mismatch row's sigma down by device group, outside CI
mismatch-breakdown:
	$(PYTHON) scripts/mismatch_breakdown.py --jobs $(J)

# Run the wake-up bench over the 30 mismatch samples at ss_cold, outside CI
wakeup-mismatch: $(CTRL)
	signoff sim $(CONFIG) wakeup --corner ss_cold --samples 30 -j 2 --out build/wakeup_mismatch

clean:
	rm -rf build
