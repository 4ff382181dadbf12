* Hand-written miniature replica for the wiring bench's tests

* One unit for each replica device, and Rref between their gates
.subckt dawva_replica INP INN DA DB GA GB VBNC VSS
XRSP INP GA VSS rppd w=0.5u l=77.6u
XRREF GA GB VSS rppd w=1u l=36.8u
XTA DA GA VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XTB DB GB VSS VSS sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XIBC GA VBNC NRB VSS sg13_lv_nmos w=4u l=0.5u
.ends dawva_replica
