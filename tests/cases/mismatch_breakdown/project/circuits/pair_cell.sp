* A matched pair with its load, read by amp_cell

.subckt pair_cell INP INN OUTP OUTN BIAS VDD VSS
XM1 OUTP INP S VSS sg13_lv_nmos w=4u l=1u
XM2 OUTN INN S VSS sg13_lv_nmos
+ w=4u l=1u
XT S BIAS VSS VSS sg13_lv_nmos w=8u l=2u
XR1 OUTP VDD VSS rppd w=1u l=10u
XR2 OUTN VDD VSS rppd w=1u l=10u
.ends pair_cell
