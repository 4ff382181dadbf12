* two fingers of one device facing both ways, a dummy, a lone device and wiring
.subckt pair A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u
+ w=2u l=0.5u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4.8u l=3.6u pre_layout=0
X3 A G VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X4 A B VSS rppd l=4.595u w=1u b=0
Cw0 A B 2e-15
Cw1 A VSS 3e-15
.ends
