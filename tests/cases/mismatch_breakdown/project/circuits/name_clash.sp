* A cell that includes two files of one name, whose copies would meet in one folder

.include pair_cell.sp
.include blocks/pair_cell.sp

.subckt clash_cell INP OUTP VSS
XLOW INP OUTP VSS low_pair_cell
.ends clash_cell
