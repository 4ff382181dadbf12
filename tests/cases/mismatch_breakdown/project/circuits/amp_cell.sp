* A cell that reads its two blocks from other files

* Read the blocks
.include pair_cell.sp
.include "blocks/bias_cell.sp" ; in a folder of its own

.subckt amp_cell INP INN OUTP OUTN VDD VSS
XPAIR INP INN OUTP OUTN BIAS VDD VSS pair_cell
XBIAS BIAS VDD VSS bias_cell
XC1 OUTP OUTN cap_cmim w=5u l=5u
.ends amp_cell
