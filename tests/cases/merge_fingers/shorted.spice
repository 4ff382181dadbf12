* a MOS capacitor whose drain and source are one net, in two fingers
.subckt capacitor G VSS
X0 VSS G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 VSS G VSS VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
.ends
