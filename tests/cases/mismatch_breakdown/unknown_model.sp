* A device of a kit that the breakdown does not know

.subckt pair_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=4u l=1u
XM2 OUTP INP VSS VSS nokit_nmos w=4u l=1u
.ends pair_cell
