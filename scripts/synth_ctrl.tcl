# Synthesis of dawva_ctrl onto sg13g2_stdcell
#
# Run from the repository root:  yosys -c scripts/synth_ctrl.tcl
# Writes build/ctrl/dawva_ctrl.v and build/ctrl/dawva_ctrl.sp.

yosys -import

# Keep yosys-abc's temporary folder short, since abc can hang under a long TMPDIR
set ::env(TMPDIR) /tmp

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $kit/spice/sg13g2_stdcell.spice
set source rtl/dawva_ctrl.sv
set out_dir build/ctrl

foreach path [list $liberty $cell_spice $source scripts/netlist_to_spice.py] {
    if {![file exists $path]} {
        error "missing $path (run from the repository root)"
    }
}
file mkdir $out_dir

# Read the kit cells and the RTL
read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top dawva_ctrl

# Synthesise
# The state register keeps its encoding, since its bits are the outputs.
synth -top dawva_ctrl -flatten -nofsm

# Map onto the kit
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge

# Take constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check the mapped netlist
check -assert
select -assert-none t:\$*
select -assert-none t:sg13g2_decap* t:sg13g2_fill*
select -assert-count 1 c:clock_gate t:sg13g2_and2_1 %i
tee -o $out_dir/dawva_ctrl_stat.txt stat -liberty $liberty

# Write the netlists
write_verilog -noattr -noexpr -nohex -nodec $out_dir/dawva_ctrl.v
exec python3 scripts/netlist_to_spice.py \
    --netlist $out_dir/dawva_ctrl.v \
    --cells $cell_spice \
    --output $out_dir/dawva_ctrl.sp >@ stdout 2>@ stderr
