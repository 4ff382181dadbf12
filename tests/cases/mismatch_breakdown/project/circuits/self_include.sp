* A cell that includes itself

.include self_include.sp

.subckt self_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=4u l=1u
.ends self_cell
