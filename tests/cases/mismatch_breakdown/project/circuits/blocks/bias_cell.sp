* A diode bias, read by amp_cell from a folder below it

.subckt bias_cell BIAS VDD VSS
XP1 BIAS BIAS VDD VDD sg13_lv_pmos w=2u l=2u
XN1 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u
.ends bias_cell
