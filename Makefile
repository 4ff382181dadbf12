# DAWVA build and checks

PYTHON ?= python3
CONFIG := signoff/dawva.toml
CTRL := build/ctrl/dawva_ctrl.sp
AMP_CONFIG := signoff/dawva_amp.toml
GDS := build/layout/dawva_amp.gds
MAGIC_NETLIST := build/extracted/dawva_amp.spice
MERGED_NETLIST := build/extracted/dawva_amp_merged.spice
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
J ?= 4
STUDIES := studies/dawva_studies.toml
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_low,ss_cold_passive_bcs,ff_hot_passive_wcs,tt_passive_wcs,tt_passive_bcs
CROSSING_BENCHES := ac loop_aux loop_replica loop_cmfb thd powerdown
RESISTANCE_STUDY := studies/dawva_resistance.toml
RESISTANCE_RUN := build/signoff/dawva_resistance

.PHONY: all ctrl layout extract logic test pytest signoff mismatch-breakdown wakeup-mismatch crossings resistance-extraction records datasheet clean

# Run the whole macro at typical
all: $(CTRL)
	signoff sim $(CONFIG) system --corner tt

# Synthesise the sequencer into kit cells
ctrl: $(CTRL)

$(CTRL): rtl/dawva_ctrl.sv scripts/synth_ctrl.tcl scripts/netlist_to_spice.py
	yosys -q -c scripts/synth_ctrl.tcl

# Draw the core from the kit's PCells
layout: $(GDS)

$(GDS): layout/dawva_amp.py circuits/dawva_amp.sp circuits/dawva_gm.sp circuits/dawva_aux.sp circuits/dawva_aux_replica.sp circuits/dawva_replica.sp circuits/dawva_cmfb.sp
	klayout -zz -r layout/dawva_amp.py -rd out=$(GDS)

# Extract the drawn core and merge its parallel fingers
# signoff extract refuses a configuration whose netlist is not built yet, so
# it reads a copy without the extracted key.
extract: $(MERGED_NETLIST)

$(MAGIC_NETLIST): $(GDS) $(AMP_CONFIG)
	mkdir -p build/extracted
	sed '/^extracted = /d' $(AMP_CONFIG) > build/extracted/dawva_amp_magic.toml
	signoff extract build/extracted/dawva_amp_magic.toml dawva_amp --out build/signoff/extract

$(MERGED_NETLIST): $(MAGIC_NETLIST) scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $(MAGIC_NETLIST) $@

# Run the sequencer's Icarus benches
logic:
	bash scripts/run_logic.sh

# Run the tests and the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(CTRL) $(MERGED_NETLIST)
	@echo "signoff/pending lists what is still open:"
	@cat signoff/pending
	signoff run $(AMP_CONFIG)
	signoff run $(CONFIG)

# Break the mismatch row's sigma down by device group, outside CI
mismatch-breakdown:
	$(PYTHON) scripts/mismatch_breakdown.py --jobs $(J)

# Run the wake-up bench over the 30 mismatch samples at ss_cold, outside CI
wakeup-mismatch: $(CTRL)
	signoff sim $(CONFIG) wakeup --corner ss_cold --samples 30 -j $(J) --out build/wakeup_mismatch

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: $(CTRL)
	signoff sim $(STUDIES) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(J) --out build/crossings

# Run the ac, thd and wiring benches on the core's resistance extraction at
# the three corners, outside CI
# signoff sim exits 1 when a row is missed, so the summary judges the rows
# and fails on any figure that the run did not leave.
resistance-extraction: $(CTRL) $(GDS)
	signoff sim $(RESISTANCE_STUDY) ac thd wiring --corner tt,ss_cold,ff_hot --samples 0 -j $(J) --out $(RESISTANCE_RUN) || test $$? -eq 1
	$(PYTHON) scripts/resistance_summary.py --config $(RESISTANCE_STUDY) --run $(RESISTANCE_RUN)

# Run the model's long records at tt, outside CI
records: $(CTRL) $(MERGED_NETLIST)
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/records/model
	$(PYTHON) -m model.records --parameters build/records/model/spec/model/tt/model_parameters.txt --out build/records

# Write the datasheet's tables and plots from the last whole run of the
# sign-off and the last make records, outside CI. RUN_NAME and RECORDS_NAME
# name those runs in every table and plot.
RUN_NAME ?= signoff run signoff/dawva.toml
RECORDS_NAME ?= make records
datasheet:
	$(PYTHON) scripts/datasheet.py --run build/signoff/dawva --records build/records/thd_amplitude.csv --records-corner tt --records-name "$(RECORDS_NAME)" --name "$(RUN_NAME)"

clean:
	rm -rf build
