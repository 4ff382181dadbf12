* DAWVA analog core

* Each feedback loop crosses one pair of ports, the driving side X and the
* driven side X_LOOP. The top level and the benches tie each pair by giving
* both ports one net, and only the loop benches put a probe between them.
* Wire loads are estimates for the schematic and sit here, outside the
* leaves, so that a drawn leaf can drop them.
.subckt dawva_core INP INN OUTP OUTN VOCM IREF ENB RST S0 S1 S2 VDD VSS
+ CGP CGP_LOOP CGN CGN_LOOP CGA CGA_LOOP CGB CGB_LOOP VDSREF VDSREF_LOOP VBT VBT_LOOP

* Transconductor
XGM INP INN OUTP OUTN CGP_LOOP CGN_LOOP DP DN VBL VBT_LOOP VBNC VBPC VDDA VSS dawva_gm

* Main auxiliary amplifiers
XAP VDSREF DP CGP IBA1 VDDA VSS dawva_aux
XAN VDSREF DN CGN IBA2 VDDA VSS dawva_aux

* Replica loop and its auxiliary amplifiers
XREP INP INN VDSREF VBL DA DB CGA_LOOP CGB_LOOP IREF VBNC VBP VBPC VDDA VSS dawva_replica
XAA VDSREF_LOOP DA CGA IBA3 VDDA VSS dawva_aux_replica
XAB VDSREF_LOOP DB CGB IBA4 VDDA VSS dawva_aux_replica

* Common-mode feedback
XCM M VOCM VBT IBC VBNC VDDA VSS dawva_cmfb

* Bias, power-down and reset
XBIAS IREF ENB RST OUTP OUTN VDD VDDA VBNC VBP VBPC IBA1 IBA2 IBA3 IBA4 IBC VSS dawva_bias

* Tapped load and gain switches
XLOAD OUTP OUTN M S0 S1 S2 VSS dawva_load

* Estimated wire loads
CWOP OUTP VSS 50f
CWON OUTN VSS 50f
CWDP DP VSS 20f
CWDN DN VSS 20f
CWGP CGP_LOOP VSS 10f
CWGN CGN_LOOP VSS 10f
CWVD VDSREF VSS 30f
CWBL VBL VSS 40f
CWBT VBT VSS 20f
CWM M VSS 10f
.ends dawva_core
