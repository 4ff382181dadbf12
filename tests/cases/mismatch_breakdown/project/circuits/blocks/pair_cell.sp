* A second file named pair_cell.sp, in a folder below the first

.subckt low_pair_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos w=4u l=1u
.ends low_pair_cell
