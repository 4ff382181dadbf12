+ w=2u
.subckt pair A G VSS
.ends
