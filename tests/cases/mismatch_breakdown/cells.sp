* Two small cells for the mismatch breakdown tests

.subckt pair_cell INP INN OUTP OUTN BIAS VDD VSS
* Matched pair, the second continued
XM1 OUTP INP S VSS sg13_lv_nmos w=4u l=1u
XM2 OUTN INN S VSS sg13_lv_nmos
+ w=4u l=1u

* Tail with its model on a continuation line
XT S BIAS
+ VSS VSS sg13_lv_nmos w=8u
+ l=2u

* Load and coupling with an inline comment
XR1 OUTP VDD VSS rppd w=1u l=10u ; load
XR2 OUTN VDD VSS rppd w=1u l=10u
XC1 OUTP OUTN cap_cmim w=5u l=5u
.ends pair_cell

.subckt bias_cell BIAS VBN VDD VSS
+ VBNC
.param unit=2u
XP1 BIAS BIAS VDD VDD sg13_lv_pmos w={unit} l=2u
XN1 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u $ diode
.ends bias_cell
