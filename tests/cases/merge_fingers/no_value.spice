.subckt pair A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=1p pd pd=4u as=2p ps=6u w=2u l=0.5u
.ends
