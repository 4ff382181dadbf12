* A cell file that defines pair_cell again after including it

.include pair_cell.sp

.subckt pair_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=4u l=1u
.ends pair_cell
