* Hand-written miniature transconductor for the wiring bench's tests

* Two triode units a side, a cascode each and a dummy
.subckt dawva_gm INP INN OUTP OUTN CGP CGN DP DN VDDA VSS
XTP1 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTP2 DP INP VSS VSS sg13_lv_nmos w=4.8u l=3.6u
+ as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN1 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTN2 DN INN VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XCP OUTP CGP DP VSS sg13_lv_nmos w=20u l=0.5u ng=2
XCN OUTN CGN DN VSS sg13_lv_nmos w=20u l=0.5u ng=2
XDUMMY VSS VSS VSS VSS sg13_lv_nmos w=4.8u l=3.6u
.ends dawva_gm
