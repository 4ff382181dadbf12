* A cell with an instance of a subcircuit that it neither defines nor includes

.include pair_cell.sp

.subckt unknown_cell INP INN OUTP OUTN BIAS VDD VSS
XPAIR INP INN OUTP OUTN BIAS VDD VSS pair_cell
XBIAS BIAS VDD VSS bias_cell
.ends unknown_cell
