* A cell that includes a file outside its project, which exists

.include ../../cells.sp

.subckt outside_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=4u l=1u
.ends outside_cell
