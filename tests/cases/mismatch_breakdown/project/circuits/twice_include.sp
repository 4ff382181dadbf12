* A cell that reaches one file under two paths, the second a link to the first

.include pair_cell.sp
.include pair_alias.sp

.subckt twice_cell INP INN OUTP OUTN BIAS VDD VSS
XPAIR INP INN OUTP OUTN BIAS VDD VSS pair_cell
.ends twice_cell
