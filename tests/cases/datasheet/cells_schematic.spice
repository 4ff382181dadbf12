* The cells of bench ac
* dawva_load
.subckt dawva_load OUTP OUTN
R1 OUTP OUTN 1k
.ends
* dawva_amp
.subckt dawva_amp INP INN
R1 INP INN 1k
.ends
