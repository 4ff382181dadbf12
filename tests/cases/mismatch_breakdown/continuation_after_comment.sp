* A continuation line with a comment between it and its device

.subckt pair_cell INP OUTP VSS
XM1 OUTP INP VSS VSS sg13_lv_nmos
* width and length
+ w=4u l=1u
.ends pair_cell
