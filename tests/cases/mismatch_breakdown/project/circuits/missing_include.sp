* A cell that includes a file that does not exist

.include no_such_cell.sp

.subckt missing_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=4u l=1u
.ends missing_cell
